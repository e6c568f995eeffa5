import json
import shutil
from pathlib import Path

import pytest

from model_records import (Corner, RecordError, bench_command, failures, main, model_run_failures, read_cycles,
                           read_load_step, read_load_steps, read_parameters, read_supply, regulated_failures,
                           run_scenario)

PARAMETERS = {"GAIN": 2.897, "R_EQ": 10961.2, "C_EQ": 5.66e-12, "C_LOAD": 1e-11, "R_DIVIDER": 2073442.7,
              "R_DISCHARGE": 12344.7, "T_START": -1.066e-08, "PG_RISE": 2.505, "PG_FALL": 2.4436, "T_PG": 2.087e-08}

SUPPLY = "vdd_v,rise_us,vout_v,vout_over_vdd_v\n" + "".join(
    f"{1.08 + 0.02 * point:.4f},{0.29 - 0.008 * point:.6g},{3.09 + 0.058 * point:.6g},{2.01 + 0.038 * point:.6g}\n"
    for point in range(13))

TRACE = "time_ns,i_load_ua,vout_v,pg\n" + "".join(
    f"{0.5 + 20 * tick:.1f},{20 if 1500 <= tick < 3500 else 0},{3.24 if 1500 <= tick < 3500 else 3.46},{int(tick > 20)}\n"
    for tick in range(5500))

LOAD = "rise_us,vout_no_load_v,vout_full_load_v,least_vout_full_load_v,vout_after_load_v,pg_falls\n" \
       "0.230371,3.4586,3.24053,3.24053,3.4586,0\n"

CYCLES = "cycle,rise_us,rose_within_1us,fall_ns,fell_within_100ns,pg_falls_on,vout_next_enable_v\n" \
         "0,0.233371,1,0,1,0,2.76e-06\n" \
         "1,1.2,0,0,1,0,2.76e-06\n" \
         "2,none,0,none,1,0,2.76e-06\n"


def parameter_file(folder, corner="tt", **changes):
    path = folder / "model" / corner / "spec" / "model" / corner / "model_parameters.json"
    path.parent.mkdir(parents=True)
    data = {"corner": corner, "vdd": 1.2, "i_load": 2e-6, "parameters": {**PARAMETERS, **changes}}
    path.write_text(json.dumps(data))
    return path


def test_parameters_read(tmp_path):
    corner, vdd, i_load, parameters = read_parameters(parameter_file(tmp_path))
    assert (corner, vdd, i_load) == ("tt", 1.2, 2e-6)
    assert parameters == PARAMETERS


def test_parameters_missing_or_garbled(tmp_path):
    with pytest.raises(RecordError, match="is missing"):
        read_parameters(tmp_path / "model_parameters.json")
    with pytest.raises(RecordError, match="not a finite number"):
        read_parameters(parameter_file(tmp_path, GAIN="2.9"))
    path = tmp_path / "cut.json"
    path.write_text('{"corner": "tt", "vdd": 1.2,')
    with pytest.raises(RecordError, match="not JSON"):
        read_parameters(path)


def test_good_csv_files(tmp_path):
    (tmp_path / "supply.csv").write_text(SUPPLY)
    (tmp_path / "load_step.csv").write_text(TRACE)
    (tmp_path / "load_step_summary.csv").write_text(LOAD)
    (tmp_path / "duty_cycle.csv").write_text(CYCLES)

    supply = read_supply(tmp_path / "supply.csv", 13)
    assert supply[0]["vdd"] == 1.08 and supply[0]["over"] == 2.01
    load = read_load_step(tmp_path / "load_step.csv", tmp_path / "load_step_summary.csv", 5500)
    assert load["pg_falls"] == 0 and load["least_vout_full_load_v"] == 3.24053 and load["peak_load_ua"] == 20
    cycles = read_cycles(tmp_path / "duty_cycle.csv", 3)
    assert [row["rise_us"] for row in cycles] == [0.233371, 1.2, None]
    assert cycles[2]["fall_ns"] is None


@pytest.mark.parametrize("text, match", [
    ("", "does not start with the header"),
    (SUPPLY.replace("vout_over_vdd_v", "over"), "does not start with the header"),
    (SUPPLY.replace("3.09,", "3.09;", 1), "not a row of 4 columns"),
    (SUPPLY.replace("3.09,", "nan,", 1), "not finite"),
    (SUPPLY.replace("3.09,", "x,", 1), "'x' is not a number"),
    ("\n".join(SUPPLY.splitlines()[:-1]) + "\n", "has 12 rows and the bench printed 13"),
    (SUPPLY.replace("1.1000", "1.1100"), "does not sweep VDD"),
])
def test_garbled_supply(tmp_path, text, match):
    (tmp_path / "supply.csv").write_text(text)
    with pytest.raises(RecordError, match=match):
        read_supply(tmp_path / "supply.csv", 13)


def test_garbled_load_step_and_cycles(tmp_path):
    (tmp_path / "load_step.csv").write_text("\n".join(TRACE.splitlines()[:100]) + "\n")
    (tmp_path / "load_step_summary.csv").write_text(LOAD)
    with pytest.raises(RecordError, match="less than 100 us"):
        read_load_step(tmp_path / "load_step.csv", tmp_path / "load_step_summary.csv")
    (tmp_path / "load_step.csv").write_text(TRACE)
    (tmp_path / "load_step_summary.csv").write_text(LOAD.replace(",0\n", ",0.5\n"))
    with pytest.raises(RecordError, match="is not a count"):
        read_load_step(tmp_path / "load_step.csv", tmp_path / "load_step_summary.csv")
    (tmp_path / "duty_cycle.csv").write_text(CYCLES.replace("\n1,1.2,0,", "\n1,1.2,2,"))
    with pytest.raises(RecordError, match="is not 0 or 1"):
        read_cycles(tmp_path / "duty_cycle.csv")
    with pytest.raises(RecordError, match="is missing"):
        read_cycles(tmp_path / "none.csv")


def test_failures_listed():
    corner = Corner(parameter_file=Path("p.json"), command="c", name="ss_cold", vdd=1.08)
    corner.supply = [{"vdd": 1.08, "rise_us": 0.6, "vout": 2.6, "over": 1.52},
                     {"vdd": 1.1, "rise_us": None, "vout": 0.0, "over": -1.1}]
    corner.load = {"rise_us": 0.3, "pg_falls": 2}
    corner.cycles = [
        {"cycle": 0, "rise_us": 0.23, "rose": True, "fall_ns": 0.0, "fell": True, "pg_falls_on": 0, "vout_next": 0.0},
        {"cycle": 1, "rise_us": 1.2, "rose": False, "fall_ns": 0.0, "fell": True, "pg_falls_on": 0, "vout_next": 0.0},
        {"cycle": 2, "rise_us": None, "rose": False, "fall_ns": None, "fell": True, "pg_falls_on": 0, "vout_next": 0.0}]
    found = failures(corner)
    assert "ss_cold, supply sweep, VDD 1.08 V: VOUT - VDD 1.52 V, below 1.6 V" in found
    assert "ss_cold, supply sweep, VDD 1.10 V: PG did not rise within 3 us" in found
    assert "ss_cold, load step: PG fell 2 times after it first rose" in found
    assert "ss_cold, duty-cycled rail, cycle 1: PG rose after 1.2 us, not within 1 us" in found
    assert "ss_cold, duty-cycled rail, cycle 2: PG did not rise, not within 1 us" in found
    assert len(found) == 6


def test_model_run_rows(tmp_path):
    corner = Corner(parameter_file=parameter_file(tmp_path), command="c", name="tt")
    assert model_run_failures(corner) == [f"tt: model run: {tmp_path}/model/tt.log, the output of the model run, is missing"]
    corner.log.write_text("model tt: rise_error_pct=3.1\n")
    assert "has no row lines, so the model run did not finish" in model_run_failures(corner)[0]
    corner.log.write_text("row model_agreement, met on the schematic: 3.1 % (at most 10) at tt\nNot a sign-off.\n")
    assert model_run_failures(corner) == []
    corner.log.write_text("row model_agreement, missed on the schematic: 22.5 % (at most 10) at tt\nNot a sign-off.\n")
    assert model_run_failures(corner) == ["tt: model run: row model_agreement missed on the schematic: 22.5 % (at most 10) at tt"]


def test_missing_parameter_file_fails_the_record(tmp_path):
    document = tmp_path / "record.md"
    status = main(["--to", str(document), "--out", str(tmp_path / "runs"),
                   "--parameters", str(tmp_path / "model_parameters.json"), "signoff sim c.toml model --out x"])
    assert status == 1
    text = document.read_text()
    assert "model_parameters.json is missing" in text.split("## Runs")[0]
    assert "\nsignoff sim c.toml model --out x\n" in text


def test_supply_scenario_in_icarus(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    corner = Corner(parameter_file=parameter_file(tmp_path), command="c")
    corner.name, corner.vdd, corner.i_load, corner.parameters = read_parameters(corner.parameter_file)
    rows = run_scenario(corner, "supply", tmp_path)
    supply = read_supply(tmp_path / "supply.csv", rows)
    assert all(row["rise_us"] is not None and 0.1 < row["rise_us"] < 1.0 for row in supply)
    assert supply[-1]["over"] > supply[0]["over"] > 1.6


# regulated mode

REG_SUPPLY = "vdd_v,rise_us,vout_v,vout_over_vdd_v,peak_v,vdrv_v\n" + "".join(
    f"{1.08 + 0.02 * point:.4f},{0.35 - 0.008 * point:.6g},{2.82 + 0.002 * point:.6g},"
    f"{2.82 + 0.002 * point - 1.08 - 0.02 * point:.6g},{2.83 + 0.002 * point:.6g},{0.96 - 0.01 * point:.6g}\n"
    for point in range(13))

STEPS_TRACE = "time_ns,i_load_ua,vout_v,vdrv_v,pg\n" + "".join(
    f"{0.5 + 20 * tick:.1f},{12 if 2500 <= tick < 5000 else 2},{2.78 if 2500 <= tick < 5000 else 2.84},0.9,"
    f"{int(tick > 20)}\n" for tick in range(7500))

STEPS = "rise_us,vout_before_v,least_vout_v,vout_loaded_v,most_vout_after_v,vout_after_v,peak_v,pg_falls\n" \
        "0.2927,2.84,2.769,2.83,2.886,2.84,2.886,0\n"

REG_CYCLES = "cycle,rise_us,rose_within_1us,fall_ns,fell_within_100ns,pg_falls_on,vout_next_enable_v,peak_v,vout_at_disable_v\n" \
             "0,0.2927,1,0,1,0,1.7e-06,2.833,2.833\n" \
             "1,0.2927,1,0,1,0,1.7e-06,3.05,2.833\n"


def test_regulated_csv_files(tmp_path):
    (tmp_path / "supply.csv").write_text(REG_SUPPLY)
    (tmp_path / "load_steps.csv").write_text(STEPS_TRACE)
    (tmp_path / "load_steps_summary.csv").write_text(STEPS)
    (tmp_path / "duty_cycle.csv").write_text(REG_CYCLES)

    supply = read_supply(tmp_path / "supply.csv", 13, regulated=True)
    assert supply[0]["peak"] == 2.83 and supply[-1]["vdrv"] == pytest.approx(0.84)
    steps = read_load_steps(tmp_path / "load_steps.csv", tmp_path / "load_steps_summary.csv", 7500)
    assert steps["dip_pct"] == pytest.approx(100 * (2.84 - 2.769) / 2.84)
    assert steps["peak_load_ua"] == 12 and steps["pg_falls"] == 0
    cycles = read_cycles(tmp_path / "duty_cycle.csv", 2, regulated=True)
    assert [row["peak"] for row in cycles] == [2.833, 3.05]


def test_regulated_csv_files_garbled(tmp_path):
    (tmp_path / "supply.csv").write_text(SUPPLY)
    with pytest.raises(RecordError, match="does not start with the header"):
        read_supply(tmp_path / "supply.csv", 13, regulated=True)
    (tmp_path / "load_steps.csv").write_text("\n".join(STEPS_TRACE.splitlines()[:5001]) + "\n")
    (tmp_path / "load_steps_summary.csv").write_text(STEPS)
    with pytest.raises(RecordError, match="less than 150 us"):
        read_load_steps(tmp_path / "load_steps.csv", tmp_path / "load_steps_summary.csv")
    (tmp_path / "load_steps.csv").write_text(STEPS_TRACE)
    (tmp_path / "load_steps_summary.csv").write_text(STEPS.replace(",2.84,2.769,", ",0,2.769,"))
    with pytest.raises(RecordError, match="a dip can't be a fraction of it"):
        read_load_steps(tmp_path / "load_steps.csv", tmp_path / "load_steps_summary.csv")
    (tmp_path / "load_steps_summary.csv").write_text(STEPS.replace("2.886,0\n", "2.886,none\n"))
    with pytest.raises(RecordError, match="'none' is not a number"):
        read_load_steps(tmp_path / "load_steps.csv", tmp_path / "load_steps_summary.csv")
    (tmp_path / "duty_cycle.csv").write_text(REG_CYCLES.replace(",3.05,", ",inf,"))
    with pytest.raises(RecordError, match="not finite"):
        read_cycles(tmp_path / "duty_cycle.csv", regulated=True)


def test_regulated_failures_listed():
    corner = Corner(parameter_file=Path("p.json"), command="c", name="tt", vdd=1.2)
    corner.reg_supply = [{"vdd": 1.08, "rise_us": 1.2, "vout": 2.75, "over": 1.67, "peak": 2.76, "vdrv": 1.08},
                         {"vdd": 1.32, "rise_us": 0.26, "vout": 2.84, "over": 1.52, "peak": 3.1, "vdrv": 0.84}]
    corner.reg_steps = {"rise_us": 0.29, "pg_falls": 1, "vout_before_v": 2.84, "vout_after_v": 2.95, "dip_pct": 5.5,
                        "peak_v": 2.96}
    corner.reg_cycles = [
        {"cycle": 0, "rise_us": 0.29, "rose": True, "fall_ns": 0.0, "fell": True, "pg_falls_on": 0, "vout_next": 0.0,
         "peak": 3.01, "vout_at_disable": 2.83}]
    found = regulated_failures(corner)
    assert found == [
        "tt, regulated supply sweep, VDD 1.08 V: rise 1.2 us, over 1 us",
        "tt, regulated supply sweep, VDD 1.08 V: settled VOUT 2.75 V, outside 2.771 to 2.943 V",
        "tt, regulated supply sweep, VDD 1.32 V: VOUT reached 3.1 V, over 3.0 V",
        "tt, regulated load steps: PG fell 1 times after it first rose",
        "tt, regulated load steps: VOUT at 2 uA after the steps 2.95 V, outside 2.771 to 2.943 V",
        "tt, regulated load steps: VOUT dipped 5.5% below its level before the step, over 5%",
        "tt, regulated duty-cycled rail, cycle 0: VOUT reached 3.01 V, over 3.0 V"]
    assert failures(Corner(parameter_file=Path("p.json"), command="c", name="tt", supply=[],
                           load={"rise_us": 0.3, "pg_falls": 0})) == []
    corner.reg_error = "iverilog is not installed"
    assert regulated_failures(corner) == ["tt: no regulated record: iverilog is not installed"]


def test_regulator_parameters_per_corner(tmp_path):
    corner = Corner(parameter_file=parameter_file(tmp_path), command="c")
    corner.name, corner.vdd, corner.i_load, corner.parameters = read_parameters(corner.parameter_file)
    normal = bench_command(corner, "supply", tmp_path / "supply.vvp")
    assert not any(".REG=" in word or ".EA_GM=" in word for word in normal)
    regulated = bench_command(corner, "supply", tmp_path / "supply.vvp", regulated=True, vdd=1.32)
    assert "-Pcalboost_model_records.REG=1" in regulated and "-Pcalboost_model_records.VDD=1.32" in regulated
    assert "-Pcalboost_model_records.EA_GM=1.07e-05" in regulated
    corner.name = "ss_hot"
    with pytest.raises(RecordError, match="no regulator parameters for corner ss_hot"):
        bench_command(corner, "supply", tmp_path / "supply.vvp", regulated=True)


def test_regulated_scenarios_in_icarus(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    corner = Corner(parameter_file=parameter_file(tmp_path), command="c")
    corner.name, corner.vdd, corner.i_load, corner.parameters = read_parameters(corner.parameter_file)

    rows = run_scenario(corner, "supply", tmp_path, regulated=True)
    supply = read_supply(tmp_path / "supply.csv", rows, regulated=True)
    assert all(row["rise_us"] is not None and row["rise_us"] < 1.0 for row in supply)
    assert all(2.771 <= row["vout"] <= 2.943 and row["peak"] < 3.0 for row in supply)
    assert all(0 < row["vdrv"] < row["vdd"] for row in supply)
    assert supply[0]["vdrv"] > supply[-1]["vdrv"]

    rows = run_scenario(corner, "load_steps", tmp_path, regulated=True)
    steps = read_load_steps(tmp_path / "load_steps.csv", tmp_path / "load_steps_summary.csv", rows)
    assert steps["peak_load_ua"] == pytest.approx(12)
    assert 0 < steps["dip_pct"] < 5 and steps["pg_falls"] == 0
    assert steps["vout_after_v"] == pytest.approx(steps["vout_before_v"], abs=1e-3)
    assert steps["vout_loaded_v"] < steps["vout_before_v"]


def test_model_row_of_a_whole_signoff_run(tmp_path):
    parameters = tmp_path / "calboost" / "spec" / "model" / "tt" / "model_parameters.json"
    parameters.parent.mkdir(parents=True)
    parameters.write_text(json.dumps({"corner": "tt", "vdd": 1.2, "i_load": 2e-6, "parameters": PARAMETERS}))
    report = tmp_path / "calboost" / "report.json"
    corner = Corner(parameters, "signoff run c.toml", name="tt")
    assert corner.model_run == tmp_path / "calboost"

    report.write_text(json.dumps({"checks": {"spec": {"items": [{"name": "model_agreement", "status": "pass",
                                                                  "text": "5.8 %"}]}}}))
    assert model_run_failures(corner) == []

    report.write_text(json.dumps({"checks": {"spec": {"items": [{"name": "model_agreement", "status": "fail",
                                                                  "text": "12 %"}]}}}))
    assert model_run_failures(corner) == ["tt: model run: row model_agreement missed in the signoff run (fail): 12 %"]

    report.write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    assert "has no row model_agreement" in model_run_failures(corner)[0]
