import json

import pytest

import datasheet
from datasheet import DatasheetError

HEADER = "row,where,value,unit,netlist\n"
BANDWIDTH = [
    ("tt incm=0.7 vocm=0.8", 40.0),
    ("tt incm=1.2 vocm=1.0", 44.0),
    ("ss_hot incm=0.7 vocm=1.0", 30.1),
    ("ff_cold incm=1.2 vocm=0.8", 52.5),
]


@pytest.fixture(scope="module")
def config():
    return datasheet.load_config(datasheet.ROOT / "signoff" / "floquad.toml")


def write_values(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def cells(lines, key):
    return next(line for line in lines if key in line).strip("| ").split(" | ")


def summary(tmp_path, config, lines, name):
    specs, corners = config
    rows = datasheet.read_values(write_values(tmp_path / "values.csv", lines), specs, corners)
    return datasheet.summarize(name, specs[name], rows[name], corners)


@pytest.mark.parametrize("order", [1, -1])
def test_min_typ_max_in_either_order(tmp_path, config, order):
    lines = [f"bandwidth,{where},{value},MHz,layout" for where, value in BANDWIDTH[::order]]
    row = summary(tmp_path, config, lines, "bandwidth")
    assert (row["min"], row["typ"], row["max"]) == (30.1, 42.0, 52.5)
    assert row["source"] == "extracted"
    assert row["status"] == "met"
    assert row["conditions"] == "tt, ss_hot, ff_cold, incm 0.7 to 1.2, vocm 0.8 to 1.0"


@pytest.mark.parametrize("order", [1, -1])
def test_each_run_counts_with_its_worst(tmp_path, config, order):
    printed = [("tt", 0.0001), ("tt", 1.1), ("tt", 0.002), ("ss_cold incm=1.2 vocm=0.8", 3.45),
               ("ss_cold incm=1.2 vocm=0.8", 0.3), ("ff_hot incm=0.7 vocm=0.8", 2.0)]
    lines = [f"function,{where},{value},mV,schematic" for where, value in printed[::order]]
    row = summary(tmp_path, config, lines, "function")
    assert (row["min"], row["typ"], row["max"]) == (1.1, 1.1, 3.45)


def test_statistic_row_gives_mean_at_tt(tmp_path, config):
    lines = ['offset_12,"ss_hot, 3sigma of 30 samples",-6.27,mV,schematic',
             'offset_12,"ss_hot, 3sigma of 30 samples",5.9,mV,schematic',
             'offset_12,"tt, 3sigma of 30 samples",6.0,mV,schematic',
             'offset_12,"tt, 3sigma of 30 samples",-5.0,mV,schematic']
    row = summary(tmp_path, config, lines, "offset_12")
    assert (row["min"], row["typ"], row["max"]) == (-6.27, 0.5, 6.0)
    assert row["source"] == "schematic"
    assert row["conditions"] == "tt, ss_hot, mean and 3 sigma of 30 seeds"


def test_seeds_and_a_missed_limit(tmp_path, config):
    lines = [f"cm_rejection,tt sample {seed},{value},dB,layout"
             for seed, value in [(11, 52.0), (12, 44.0), (13, 50.0)]]
    row = summary(tmp_path, config, lines, "cm_rejection")
    assert (row["min"], row["typ"], row["max"]) == (44.0, 50.0, 52.0)
    assert row["status"] == "missed"
    assert row["conditions"] == "tt, 3 seeds"


def test_row_without_tt_has_no_typical(tmp_path, config):
    row = summary(tmp_path, config, ["pd_current,ff_hot,2.42,uA,schematic"], "pd_current")
    assert row["typ"] is None
    assert datasheet.number(row["typ"]) == "–"


@pytest.mark.parametrize("line", [
    "bandwidth,tt incm=0.7 vocm=0.8,abc,MHz,layout",
    "bandwidth,tt incm=0.7 vocm=0.8,40,MHz",
    "bandwidth,tt incm=0.7 vocm=0.8,40,MHz,layout,extra",
    "bandwidth,nowhere,40,MHz,layout",
    "bandwidth,tt incm=0.7 vocm=0.8,40,kHz,layout",
    "bandwidth,tt incm=0.7 vocm=0.8,nan,MHz,layout",
    "bandwidth,tt incm=0.7 vocm=0.8,40,MHz,spice",
    "bandwidth,tt sample 3,40,MHz,layout",
    "offset_12,tt sample 3,3.0,mV,layout",
    "cm_rejection,tt,50,dB,layout",
    'offset_12,"tt, sigma of 30 samples",1.0,mV,layout',
])
def test_garbled_line_fails(tmp_path, config, line):
    specs, corners = config
    path = write_values(tmp_path / "values.csv", ["bandwidth,tt incm=1.2 vocm=1.0,41,MHz,layout", line])
    with pytest.raises(DatasheetError, match="line 3"):
        datasheet.read_values(path, specs, corners)


def test_wrong_header_fails(tmp_path, config):
    specs, corners = config
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nbandwidth,tt,40,MHz\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path, specs, corners)


def test_row_missing_from_limits_fails(tmp_path, config):
    specs, corners = config
    path = write_values(tmp_path / "values.csv", ["slew_rate,tt,40,V/us,layout"])
    with pytest.raises(DatasheetError, match="slew_rate"):
        datasheet.read_values(path, specs, corners)


def write_model(folder, **figures):
    folder.mkdir(parents=True)
    base = {"noise_nv": 33.6, "noise_uv": 221.0, "bw_model_mhz": 42.4}
    (folder / "model.json").write_text(json.dumps({"figures": base | figures}))
    return folder / "model.json"


def test_model_needs_its_corner_and_tt(tmp_path, config):
    _, corners = config
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet.read_models([write_model(tmp_path / "run")], corners)
    with pytest.raises(DatasheetError, match="no model run at tt"):
        datasheet.read_models([write_model(tmp_path / "ss_hot")], corners)
    with pytest.raises(DatasheetError, match="noise_uv"):
        datasheet.read_models([write_model(tmp_path / "tt", noise_uv=None)], corners)


def test_table_between_markers(tmp_path):
    values = write_values(tmp_path / "values.csv", [f"bandwidth,{where},{value},MHz,layout" for where, value in BANDWIDTH])
    models = [write_model(tmp_path / "tt"), write_model(tmp_path / "ss_hot", noise_nv=41.1)]
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n\nBefore.\n\n<!-- table: generated by doc/datasheet.py from old -->\nold\n"
                     "<!-- end of table -->\n\nAfter.\n")
    datasheet.main(["--values", str(values), *[f"--model={path}" for path in models], "--run", "run X",
                    "--datasheet", str(sheet)])
    text = sheet.read_text()
    assert text.startswith("# Sheet\n\nBefore.\n\n<!-- table: generated by doc/datasheet.py from ")
    assert text.endswith("<!-- end of table -->\n\nAfter.\n")
    assert "old\n" not in text
    assert "The figures below come from run X." in text
    lines = text.splitlines()
    row = cells(lines, "(`bandwidth`)")
    assert row[2:9] == ["30.1", "42.0", "52.5", "MHz", "at least 20", "extracted", "met"]
    row = cells(lines, "noise density")
    assert row[1:6] == ["tt, ss_hot", "33.6", "33.6", "41.1", "nV/√Hz"]
    assert cells(lines, "(`power`)")[2:] == ["–", "–", "–", "mW", "at most 11", "", "not in this run"]
    datasheet.main(["--values", str(values), "--run", "run Y", "--datasheet", str(sheet)])
    assert "run Y" in sheet.read_text() and "run X" not in sheet.read_text()


def test_command_fails_loudly(tmp_path):
    values = write_values(tmp_path / "values.csv", ["bandwidth,tt,forty,MHz,layout"])
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("<!-- table: generated by doc/datasheet.py from old -->\n<!-- end of table -->\n")
    with pytest.raises(SystemExit, match="forty"):
        datasheet.main(["--values", str(values), "--run", "run", "--datasheet", str(sheet)])
    good = write_values(tmp_path / "good.csv", ["power,tt,4.44,mW,layout"])
    with pytest.raises(SystemExit, match="markers"):
        datasheet.main(["--values", str(good), "--run", "run", "--datasheet", str(good)])
