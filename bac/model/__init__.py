from .cifb import Loop, bitwise, cifb_coefficients, direct_path, eld_free, pulse_response
from .ntf import Ntf, predicted_sqnr, synthesize_ntf
from .simulate import Run, Swing, simulate, simulate_stepped, sqnr
