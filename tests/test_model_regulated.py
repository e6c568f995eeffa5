import json
import re
import shutil

import pytest

from model_records import RecordError
from model_regulated import main, model_figures, point, read_regulate_trace, transistor_figures
from run_record import read_run

HEADER = "time_ns,en,i_load_ua,vout_v,vdrv_v,pg\n"


def trace(vout, ticks=4000):
    """A regulate trace with 2 uA to 2.4 us and 12 uA after, VOUT given as a function of the tick."""
    return HEADER + "".join(f"{tick + 0.5:.1f},{int(tick >= 110)},{12 if tick >= 2400 else 2},{vout(tick):.6g},0.9,"
                            f"{int(tick >= 400)}\n" for tick in range(ticks))


def known_dip(tick):
    return 2.85 if tick < 2410 else 2.70 if tick < 3000 else 2.80


@pytest.fixture
def cases(root, tmp_path):
    shutil.copytree(root / "tests" / "cases" / "model_regulated", tmp_path / "runs")
    return tmp_path / "runs"


@pytest.fixture
def icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"


def record(folder, *corners):
    """Run main on the given (corner, model folder, regulate folder) and return its status and document."""
    document = folder / "record.md"
    argv = ["--to", str(document), "--out", str(folder / "icarus")]
    for name, model, regulate in corners:
        argv += ["--model", name, str(model), f"signoff sim c.toml model --corner {name}"]
        argv += ["--regulate", name, str(regulate), f"signoff sim c.toml regulate --corner {name}"]
    status = main(argv)
    return status, document.read_text()


def comparison_rows(text):
    return [line.split(" | ") for line in text.splitlines() if re.match(r"^\| tt \| 1\.(08|32) \|", line)]


# model side

def test_known_level_and_dip(tmp_path):
    (tmp_path / "regulate.csv").write_text(trace(known_dip))
    figures = model_figures(tmp_path / "regulate.csv", 4000)
    assert figures["vout_v"] == pytest.approx(2.85, abs=1e-9)
    assert figures["dip_pct"] == pytest.approx(100 * 0.15 / 2.85, abs=1e-9)


def test_no_dip_when_the_level_holds(tmp_path):
    (tmp_path / "regulate.csv").write_text(trace(lambda tick: 2.85))
    assert model_figures(tmp_path / "regulate.csv")["dip_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("text, match", [
    ("", "does not start with the header"),
    (trace(known_dip).replace("vdrv_v", "vdrv"), "does not start with the header"),
    (trace(known_dip).replace(",2.85,", ",nan,", 1), "not finite"),
    (trace(known_dip).replace(",2.85,", ",2.85;", 1), "not a row of 6 columns"),
    (trace(known_dip, ticks=3000), "less than 4 us"),
    (trace(lambda tick: 2.85).replace(",12,", ",2,"), "no rising crossing"),
])
def test_garbled_trace_fails(tmp_path, text, match):
    (tmp_path / "regulate.csv").write_text(text)
    with pytest.raises(RecordError, match=match):
        model_figures(tmp_path / "regulate.csv")


def test_trace_row_count_and_missing_file(tmp_path):
    (tmp_path / "regulate.csv").write_text(trace(known_dip))
    with pytest.raises(RecordError, match="has 4000 rows and the bench printed 3999"):
        read_regulate_trace(tmp_path / "regulate.csv", 3999)
    with pytest.raises(RecordError, match="is missing"):
        read_regulate_trace(tmp_path / "none.csv")


# transistor side

def test_places():
    assert point("tt vdd=1.08", "tt") == 1.08
    assert point("tt stop_at=1.6e-06 vdd=1.32", "tt") is None
    assert point("ss_cold vdd=1.08", "tt") is None
    assert point("tt vdd=high", "tt") is None


def row_values(run):
    return {row.name: row.values for row in run.rows}


def test_transistor_figures(cases):
    run = read_run(cases / "regulate" / "tt", "c")
    assert not run.error
    assert transistor_figures(row_values(run), "tt") == {1.08: {"vout_v": 2.8183, "dip_pct": 3.2973},
                                            1.32: {"vout_v": 2.8591, "dip_pct": 2.2262}}
    with pytest.raises(RecordError, match="no vout_v at 1.08 V, dip_pct at 1.08 V"):
        transistor_figures(row_values(run), "ss_cold")


def test_transistor_value_missing(cases):
    values = cases / "regulate" / "tt" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("reg_load_step,tt vdd=1.32")) + "\n")
    with pytest.raises(RecordError, match="no dip_pct at 1.32 V at tt"):
        transistor_figures(row_values(read_run(cases / "regulate" / "tt", "c")), "tt")


# whole record

def test_record_side_by_side(cases, icarus):
    status, text = record(cases, ("tt", cases / "model" / "tt", cases / "regulate" / "tt"))
    assert status == 0, text
    assert "## Failures\n\nNone." in text
    rows = comparison_rows(text)
    assert [row[1] for row in rows] == ["1.08", "1.32"]
    for row, (level, dip) in zip(rows, [(2.8183, 3.2973), (2.8591, 2.2262)]):
        model_level, transistor_level, level_difference = float(row[2]), float(row[3]), float(row[4])
        model_dip, transistor_dip, dip_difference = float(row[5]), float(row[6]), float(row[7].rstrip(" |"))
        assert (transistor_level, transistor_dip) == (level, round(dip, 2))
        assert 2.771 <= model_level <= 2.943 and 0 < model_dip < 5
        assert level_difference == pytest.approx((model_level - transistor_level) * 1e3, abs=0.06)
        assert dip_difference == pytest.approx(model_dip - dip, abs=0.006)
    assert "signoff sim c.toml regulate --corner tt" in text
    assert "-Pcalboost_model_records.REG=1" in text and "-Pcalboost_model_records.VDD=1.32" in text


def test_missing_regulate_run_fails_with_its_log(cases, icarus):
    status, text = record(cases, ("tt", cases / "model" / "tt", cases / "nothing" / "tt"))
    assert status == 1
    failures = text.split("## Failures")[1].split("##")[0]
    assert "tt: regulate run:" in failures and "values.csv is missing" in failures
    assert "## Failed runs" in text and "`signoff sim c.toml regulate --corner tt` failed" in text
    assert "no log at" in text
    rows = comparison_rows(text)
    assert len(rows) == 2 and all(row[3] == "no value" and row[2] != "no value" for row in rows)


def test_failed_model_run_is_recorded_with_its_log(cases):
    log = cases / "model" / "tt.log"
    log.write_text(log.read_text().replace("met on the schematic: 1.9 %", "missed on the schematic: 22.5 %"))
    status, text = record(cases, ("tt", cases / "model" / "tt", cases / "regulate" / "tt"))
    assert status == 1
    assert "tt: model run: row model_agreement missed on the schematic: 22.5 %" in text
    assert "`signoff sim c.toml model --corner tt` failed" in text
    assert "row model_agreement, missed on the schematic: 22.5 % (at most 10) at tt" in text.split("## Failed runs")[1]
    assert all(row[2] == "no value" and row[3] != "no value" for row in comparison_rows(text))


def test_garbled_values_fail(cases):
    values = cases / "regulate" / "tt" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.8591", "x"))
    (cases / "model" / "tt.log").unlink()
    status, text = record(cases, ("tt", cases / "model" / "tt", cases / "regulate" / "tt"))
    assert status == 1
    assert "the value 'x' is not a number" in text
    assert "tt.log, the output of the model run, is missing" in text


def test_corners_must_pair(cases):
    document = cases / "record.md"
    status = main(["--to", str(document), "--out", str(cases / "icarus"),
                   "--model", "tt", str(cases / "model" / "tt"), "m",
                   "--regulate", "ss_cold", str(cases / "regulate" / "tt"), "r"])
    assert status == 1
    assert "corner ss_cold has a --regulate run and no --model run" in document.read_text()


def test_corner_without_regulator_parameters_fails(cases):
    source = cases / "model" / "tt" / "spec" / "model" / "tt" / "model_parameters.json"
    folder = cases / "model" / "ss_hot" / "spec" / "model" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text(source.read_text().replace('"tt"', '"ss_hot"'))
    (cases / "model" / "ss_hot.log").write_text((cases / "model" / "tt.log").read_text().replace(" tt", " ss_hot"))
    status, text = record(cases, ("ss_hot", cases / "model" / "ss_hot", cases / "regulate" / "tt"))
    assert status == 1
    assert "ss_hot: model: no regulator parameters for corner ss_hot" in text
    assert "no vout_v at 1.08 V" in text


# a whole signoff run, whose one folder holds the model's and the regulate bench's points

def signoff_run(cases, statuses=None):
    """A signoff run folder made of the sim cases, with the given status of each row in its report."""
    folder = cases / "whole" / "calboost"
    shutil.copytree(cases / "model" / "tt" / "spec", folder / "spec")
    shutil.copy(cases / "regulate" / "tt" / "spec" / "values.csv", folder / "spec" / "values.csv")
    statuses = {"model_agreement": "pass", "reg_level": "pass", "reg_load_step": "pass", **(statuses or {})}
    items = [{"name": name, "status": status, "text": f"{name} text"} for name, status in statuses.items()]
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "pass", "items": items}}}))
    return folder


def test_record_from_a_signoff_run(cases, icarus):
    folder = signoff_run(cases)
    status, text = record(cases, ("tt", folder, folder))
    assert status == 0, text
    rows = comparison_rows(text)
    assert [(float(row[3]), float(row[6])) for row in rows] == [(2.8183, 3.30), (2.8591, 2.23)]
    assert "Model run's rows: model_agreement met in the signoff run." in text


def test_missed_row_of_a_signoff_run_fails(cases, icarus):
    folder = signoff_run(cases, {"reg_level": "fail", "model_agreement": "fail"})
    status, text = record(cases, ("tt", folder, folder))
    assert status == 1
    failures = text.split("## Failures")[1].split("##")[0]
    assert "tt: regulate run: row reg_level missed in the signoff run (fail): reg_level text" in failures
    assert "tt: model run: row model_agreement missed in the signoff run (fail)" in failures


def test_signoff_run_without_its_rows_fails(cases, icarus):
    folder = signoff_run(cases)
    (folder / "report.json").write_text('{"checks": {}}')
    status, text = record(cases, ("tt", folder, folder))
    assert status == 1
    assert "report.json holds no spec items" in text
    assert all(row[2] == "no value" and row[3] == "no value" for row in comparison_rows(text))
