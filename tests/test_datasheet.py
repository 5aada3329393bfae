import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff | at least 47.5, at most 52.5 | 49.946 | MHz | tt | 49.946 | 49.946 | met on the schematic |
"""


def config(name="tafbiquad"):
    specs = [{"name": "cutoff", "figure": "trim.fc_mhz", "min": 47.5, "max": 52.5, "unit": "MHz",
              "about": "-3 dB cutoff"},
             {"name": "model_cutoff", "figure": "model.fc_error_pct", "max": 3, "unit": "%"}]
    return datasheet.Config(name, ["tt", "ss", "ff"], specs, {"trim": {}, "model": {}},
                            ["biquad_core"], ["bias_dac"])


def write_run(folder, values="row,where,value,unit,netlist\ncutoff,tt,49.946,MHz,schematic\n"):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(TABLE)
    return folder


# FOLDERS
def test_sim_folder_is_read(tmp_path):
    folder = write_run(tmp_path / "tafbiquad.sim.trim")
    (run,) = datasheet.find_runs([folder], {"tafbiquad": config()})
    assert run.bench == "trim"
    assert run.values[0]["value"] == pytest.approx(49.946)
    assert run.label("0123456789") == "signoff sim tafbiquad trim (tt) at 0123456"


def test_whole_run_needs_every_configuration(tmp_path):
    write_run(tmp_path / "tafbiquad")
    configs = {"tafbiquad": config(), "crossings": config("crossings")}
    with pytest.raises(datasheet.DatasheetError, match="crossings"):
        datasheet.find_runs([tmp_path], configs)


def test_garbled_value_fails(tmp_path):
    folder = write_run(tmp_path / "tafbiquad.sim.trim",
                       "row,where,value,unit,netlist\ncutoff,tt,fifty,MHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.find_runs([folder], {"tafbiquad": config()})


def test_missing_column_fails(tmp_path):
    folder = write_run(tmp_path / "tafbiquad.sim.trim", "row,where,value\ncutoff,tt,49.9\n")
    with pytest.raises(datasheet.DatasheetError, match="netlist"):
        datasheet.find_runs([folder], {"tafbiquad": config()})


def test_missing_trim_records_fail(tmp_path):
    folder = write_run(tmp_path / "tafbiquad.sim.trim")
    (folder / "spec" / "trim" / "tt").mkdir(parents=True)
    (folder / "spec" / "trim" / "tt" / "post.log").write_text("code = 3\n")
    with pytest.raises(datasheet.DatasheetError, match="codes missing"):
        datasheet.trim_corner(folder / "spec" / "trim" / "tt")



def restricted_config():
    specs = [{"name": "cutoff", "figure": "trim.fc_mhz", "min": 47.5, "corners": ["tt", "ff"]},
             {"name": "count_error", "figure": "testmode.error_pct", "max": 3}]
    return datasheet.Config("tafbiquad", ["tt", "ss", "ff"], specs, {"trim": {}, "testmode": {}},
                            ["biquad_core"], ["bias_dac"])


def test_bench_records_follow_the_rows_corners(tmp_path):
    config = restricted_config()
    assert config.bench_corners("trim") == ["tt", "ff"]
    assert config.bench_corners("testmode") == ["tt", "ss", "ff"]
    assert config.bench_corners("caps") == []
    folder = write_run(tmp_path / "tafbiquad")
    for corner in ("ff", "tt"):
        (folder / "spec" / "trim" / corner).mkdir(parents=True)
    (run,) = datasheet.find_runs([tmp_path], {"tafbiquad": config})
    assert list(datasheet.bench_corners([run], "tafbiquad", "trim")) == ["tt", "ff"]


def test_bench_records_missing_at_a_rows_corner_fail(tmp_path):
    folder = write_run(tmp_path / "tafbiquad")
    (folder / "spec" / "trim" / "tt").mkdir(parents=True)
    (run,) = datasheet.find_runs([tmp_path], {"tafbiquad": restricted_config()})
    with pytest.raises(datasheet.DatasheetError, match="no records at ff"):
        datasheet.bench_corners([run], "tafbiquad", "trim")

# TABLE
def test_worst_margin_in_both_orders():
    spec = {"min": 47.5, "max": 52.5}
    assert datasheet.margin(spec, 52.0) == pytest.approx(0.5)
    assert datasheet.margin(spec, 48.0) == pytest.approx(0.5)
    assert datasheet.margin({"max": -40}, -33.3) == pytest.approx(-6.7)
    assert datasheet.margin({"min": 50}, 53.9) == pytest.approx(3.9)


def test_rows_show_source_pending_and_worst_corner(tmp_path):
    values = ("row,where,value,unit,netlist\ncutoff,tt,49.946,MHz,schematic\n"
              "cutoff,ss,52.4,MHz,schematic\ncutoff,ff,48.0,MHz,schematic\n")
    (run,) = datasheet.find_runs([write_run(tmp_path / "tafbiquad", values)], {"tafbiquad": config()})
    pending = [("tafbiquad:spec:model_*", "the model is not built yet. It comes later.")]
    lines = datasheet.config_table(config(), [run], pending, "0123456789", whole=True)
    cutoff_row, model_row = lines[2], lines[3]
    assert "0.1 MHz (ss)" in cutoff_row
    assert "extracted core, schematic rest" in cutoff_row
    assert "met on the schematic" in cutoff_row
    assert "not built, pending: the model is not built yet." in model_row
    assert "It comes later" not in model_row


def test_first_sentence_keeps_decimals():
    assert datasheet.first_sentence("-33.3 dBc at ss. Best -37.8.") == "-33.3 dBc at ss."
    assert datasheet.first_sentence("no period") == "no period"


def test_document_needs_both_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Title\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nNotes.\n")
    datasheet.replace_generated(document, "new")
    assert document.read_text() == f"# Title\n\n{datasheet.BEGIN}\nnew\n{datasheet.END}\n\nNotes.\n"
    document.write_text(f"# Title\n\n{datasheet.BEGIN}\nold\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_generated(document, "new")


def test_samples_collapse_to_their_worst_in_both_orders():
    spec = {"latch": {"name": "latch", "max": 200}}
    for order in ((12.0, 173.1), (173.1, 12.0)):
        entries = [(None, {"row": "latch", "where": f"ss sample {k + 1}", "value": v})
                   for k, v in enumerate(order)]
        ((_, entry),) = datasheet.worst_samples(entries, spec)
        assert entry["value"] == pytest.approx(173.1)
        assert entry["where"] == "ss, worst of 2 samples"


def test_statistic_places_keep_their_corner():
    assert datasheet.corner_of("ss, sigma of 30 samples") == "ss"
    assert datasheet.corner_of("ss sample 246") == "ss"
    assert datasheet.corner_of("ff_high_lv") == "ff_high_lv"
