import pytest

from conftest import load_script


spec_table = load_script("doc/spec_table.py")
TIMING = {"name": "phase_msb", "min": -40, "max": 40, "unit": "ps"}
POWER = {"name": "power", "max": 1000, "unit": "uW"}
SCALE = {"name": "full_scale", "min": 291, "max": 309, "unit": "uA"}


def test_margin_just_inside_and_just_past_each_limit():
    assert spec_table.margin(POWER, 999.9) == pytest.approx(0.1)
    assert spec_table.margin(POWER, 1000.1) == pytest.approx(-0.1)
    assert spec_table.margin(SCALE, 290.9) == pytest.approx(-0.1)
    assert spec_table.margin(SCALE, 309.1) == pytest.approx(-0.1)
    assert spec_table.margin(SCALE, 300) == pytest.approx(9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(order):
    measured = [("tt", -12.0), ("ff", -38.5), ("ss", 35.0)][::order]
    assert spec_table.worst(TIMING, measured) == ("ff", -38.5, pytest.approx(1.5))


@pytest.mark.parametrize("order", [1, -1])
def test_stretch_row_reports_the_largest_figure(order):
    measured = [("tt", 12.0), ("ss", -30.0)][::order]
    assert spec_table.worst({"name": "glitch_msb", "stretch": True}, measured) == ("ss", -30.0, None)


def write_run(folder, values, table):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(table)


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vdd times the mean | at most 1000 | 1200 | uW | ff | 700 | 1200 | missed |
"""


def test_table_of_a_run(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "power"\nfigure = "power.total_uw"\nmax = 1000\nunit = "uW"\nabout = "vdd times the mean"\n'
                      '[[spec]]\nname = "settling"\nfigure = "settle.t1pct_ps"\nmax = 400\nunit = "ps"\n')
    write_run(tmp_path / "run", "row,where,value,unit,netlist\npower,tt,700,uW,layout\npower,ff,1200,uW,layout\n", TABLE)
    text = spec_table.table(tmp_path / "run", "a test run", config)
    assert "a test run" in text.splitlines()[0]
    power = text.split("* - power")[1].split("* -")[0]
    assert "- ff" in power and "1200 uW" in power and "-200 uW" in power and "missed" in power
    assert "not measured" in text.split("* - settling")[1]


def test_missing_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(TABLE)
    with pytest.raises(spec_table.Unreadable, match="values.csv"):
        spec_table.table(tmp_path, "run")


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "row,where,value,unit,netlist\npower,tt,7oo,uW,layout\n", TABLE)
    with pytest.raises(spec_table.Unreadable, match="not a number"):
        spec_table.table(tmp_path, "run")


def test_table_without_status_fails(tmp_path):
    write_run(tmp_path, "row,where,value,unit,netlist\npower,tt,700,uW,layout\n", TABLE.replace("Status", "State"))
    with pytest.raises(spec_table.Unreadable, match="Status"):
        spec_table.table(tmp_path, "run")
