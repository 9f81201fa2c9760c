import sympy as sp

s, t, n = sp.symbols("s t n", positive=True)
k1, k2 = sp.symbols("k1 k2", real=True)
tau, tau_last = sp.symbols("tau tau_last", positive=True)
unknown = sp.symbols("K0 K1 K2", real=True)

# every step function below keeps one sign over 0 < tau <= tau_last < 1 and n >= 2, so one point decides it
INSIDE = {tau: sp.Rational(1, 3), tau_last: sp.Rational(1, 2), n: 2}


def nrz_response(path, delay):
    """Response of 1/s^path (Ts = 1) to a unit NRZ pulse on [delay, delay + 1), from the Laplace domain."""
    pulse = (sp.exp(-s * delay) - sp.exp(-s * (delay + 1))) / s ** (path + 1)
    return sp.inverse_laplace_transform(pulse, s, t)


def sampled(response, at):
    """response at t = at, with each step resolved for 0 < tau <= tau_last < 1."""
    value = response.subs(t, at)

    def step(argument, *rest):
        return sp.Integer(1) if argument.subs(INSIDE) >= 0 else sp.Integer(0)

    return sp.expand(value.replace(sp.Heaviside, step))


def solve(delays):
    """Coefficients K0, K1, K2 that restore the ELD-free sampled pulse response with path delays (d0, d1, d2)."""
    free = [sp.Integer(0), k1, k2]
    equations = []
    for at in (sp.Integer(1), n):
        reference = sum(free[path] * sampled(nrz_response(path, 0), at) for path in (1, 2))
        delayed = sum(unknown[path] * sampled(nrz_response(path, delays[path]), at) for path in range(3))
        difference = sp.expand(delayed - reference)
        equations += sp.Poly(difference, n).coeffs() if at == n else [difference]
    found = sp.solve(equations, unknown, dict=True)
    if len(found) != 1:
        raise ArithmeticError(f"no unique restoring coefficients for delays {delays}")
    return tuple(sp.simplify(found[0][symbol]) for symbol in unknown)


def all_paths():
    """Section III-A: every path of a bit at its own delay tau."""
    return solve((tau, tau, tau))


def inner_paths():
    """Section III-B: inner paths at the bit's delay tau, the outermost at the LSB's delay tau_last."""
    return solve((tau, tau, tau_last))


def paper_all_paths():
    """Bitwise ELD paper, Section III-A, Eqs. (1) and (2), as (K0, K1, K2)."""
    return (k2 * tau ** 2 / 2 + k1 * tau, k2 * tau + k1, k2)


def paper_inner_paths():
    """Bitwise ELD paper, Section III-B, Eqs. (3) and (4), with tau_1,m = tau and tau_0,0 = tau_last."""
    return (k2 * (tau * tau_last - tau_last ** 2 / 2) + k1 * tau, k2 * tau_last + k1, k2)


def numeric(expressions, coefficients, delay, last_delay):
    """expressions evaluated at the loop's k1, k2 and one group's delays."""
    values = {k1: coefficients[1], k2: coefficients[2], tau: delay, tau_last: last_delay}
    return tuple(float(expression.subs(values)) for expression in expressions)
