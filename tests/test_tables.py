import pytest

from conftest import CASES
from hinge_sense import tables
from hinge_sense.waveform import MeasurementError

FOLDER = CASES / "tables"


@pytest.fixture
def rows():
    rows, corners = tables.read_configuration("config.toml", FOLDER)
    assert corners == ["tt", "ss_cold", "ff_hot"]
    return rows


@pytest.fixture
def values():
    return tables.read_values(FOLDER / "values.csv")


def test_configuration_holds_included_rows(rows):
    assert set(rows) == {"span", "error", "offset", "gap", "area"}
    assert (rows["span"].low, rows["span"].high) == (0.72, 1.08)
    assert rows["offset"].statistic == "3sigma" and rows["area"].stretch


def test_worst_of_a_two_sided_row_is_nearest_a_limit(rows, values):
    chosen, room = tables.worst(rows["span"], [item for item in values if item.row == "span"])
    assert chosen.where == "ff_hot" and room == pytest.approx(0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(rows, values, order):
    items = [item for item in values if item.row == "error"][::order]
    chosen, room = tables.worst(rows["error"], items)
    assert chosen.value == 0.028 and room == pytest.approx(0.072)
    items = [item for item in values if item.row == "gap"][::order]
    chosen, room = tables.worst(rows["gap"], items)
    assert chosen.value == 8.2 and room == pytest.approx(6.2)


def test_margin_outside_a_limit_is_negative(rows):
    assert tables.margin(rows["error"], 0.2) == pytest.approx(-0.1)
    assert tables.margin(rows["span"], 0.7) == pytest.approx(-0.02)
    assert tables.margin(rows["area"], 5.0) is None


def test_summary_lines(rows, values):
    lines = tables.summary(rows, values)
    assert lines[2] == "| span | 1.03 V | ff_hot | ≥ 0.72, ≤ 1.08 V | 0.05 V | met |"
    assert "| offset | −2.69 mV | tt, 3sigma of 30 samples | ≥ −25, ≤ 25 mV | 22.31 mV | met |" in lines
    assert "| area | 23870 um2 | the bounding box of hs_ota | reported | – | reported |" in lines


def test_missed_row_is_shown(rows, values):
    values = [item if item.row != "error" or item.where != "tt" else
              tables.Value("error", "tt", 0.15, "%", "schematic") for item in values]
    assert "| error | 0.15 % | tt | ≤ 0.1 % | −0.05 % | missed |" in tables.summary(rows, values)


def test_corner_table(rows, values):
    lines = tables.per_corner(rows, values, ["tt", "ss_cold", "ff_hot"])
    assert lines[0] == "| Row | Limit | tt | ss_cold | ff_hot | Other | Status |"
    assert "| offset | ≥ −25, ≤ 25 mV | −2.69 / 0.84 | – | – | – | met |" in lines
    assert "| gap | ≥ 2 ns | 8.2 to 8.3 | 10.4 | – | – | met |" in lines
    assert "| area | reported | – | – | – | 23870 (the bounding box of hs_ota) | reported |" in lines


def test_row_unknown_to_the_configuration_fails(rows, values):
    values.append(tables.Value("spare", "tt", 1.0, "V", "schematic"))
    with pytest.raises(MeasurementError, match="spare"):
        tables.summary(rows, values)


@pytest.mark.parametrize("text", ["", "row,where,value\nspan,tt,1\n", "row,where,value,unit,netlist\nspan,tt,abc,V,x\n",
                                  "row,where,value,unit,netlist\nspan,tt,nan,V,x\n",
                                  "row,where,value,unit,netlist\nspan,tt,1,V\n", "row,where,value,unit,netlist\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        tables.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        tables.read_values(tmp_path / "values.csv")


def test_replace_between_markers():
    text = "# Results\n<!-- table summary -->\nold\n<!-- end of table -->\nafter\n"
    assert tables.replace(text, "summary", ["new"]) == \
        "# Results\n<!-- table summary -->\nnew\n<!-- end of table -->\nafter\n"


@pytest.mark.parametrize("text", ["<!-- table summary -->\nold\n", "no marker\n",
                                  "<!-- table summary -->\n<!-- end of table -->\n<!-- table summary -->\n<!-- end of table -->\n"])
def test_replace_with_broken_markers_fails(text):
    with pytest.raises(MeasurementError):
        tables.replace(text, "summary", ["new"])


def test_lef_is_read():
    width, height, pins, layers = tables.read_lef(FOLDER / "macro.lef")
    assert (width, height) == (240.0, 220.0)
    assert pins == [("vdd", "inout", "power", "met3", "bottom and top", "3.50, 3.50"),
                    ("vout", "output", "analog", "met3", "bottom", "90.50"),
                    ("clk", "input", "signal", "met3", "top", "40.50")]
    assert layers == ["li1", "met4"]


@pytest.mark.parametrize("cut", ["  SIZE 240.000 BY 220.000 ;\n", "    DIRECTION OUTPUT ;\n"])
def test_lef_without_size_or_direction_fails(tmp_path, cut):
    path = tmp_path / "macro.lef"
    path.write_text((FOLDER / "macro.lef").read_text().replace(cut, ""))
    with pytest.raises(MeasurementError):
        tables.read_lef(path)


def test_groups_follow_the_headings(tmp_path):
    (tmp_path / "config.toml").write_text(
        'name = "integrator"\n\n# SUPPLY, REFERENCES AND PINS\n\n[[bench]]\nname = "supply"\n\n[[spec]]\n'
        'name = "supply_current"\n\n# LOADS AND OVERRANGE\n\n[[spec]]\nname = "vout_load"\n')
    assert tables.groups("config.toml", tmp_path) == {"supply": ["supply", "supply_current"],
                                                       "loads": ["vout_load"]}


def test_source_takes_the_run_s_own_commit(tmp_path):
    (tmp_path / "commit.txt").write_text("abc1234 with uncommitted changes\n")
    assert tables.source(FOLDER / "values.csv", tmp_path) == \
        "tests/cases/tables/values.csv of commit abc1234 with uncommitted changes"


def test_source_with_garbled_commit_fails(tmp_path):
    (tmp_path / "commit.txt").write_text("not a commit\n")
    with pytest.raises(MeasurementError):
        tables.source(FOLDER / "values.csv", tmp_path)


def test_swept_conditions_get_lines_of_their_own(rows):
    values = [tables.Value("span", "tt vr=0.8", 0.80, "V", "schematic"),
              tables.Value("span", "tt vr=1.0", 1.00, "V", "schematic"),
              tables.Value("span", "ss_cold vr=1.0", 0.88, "V", "schematic")]
    lines = tables.per_corner(rows, values, ["tt", "ss_cold", "ff_hot"])
    assert "| span (vr=0.8) | ≥ 0.72, ≤ 1.08 V | 0.8 | – | – | met |" in lines
    assert "| span (vr=1.0) | ≥ 0.72, ≤ 1.08 V | 1 | 0.88 | – | met |" in lines
