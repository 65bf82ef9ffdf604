from pathlib import Path

import pytest

from doc import datasheet

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
HEADER = "row,where,value,unit,netlist\n"

HELD = {"name": "function", "figure": "function.held_error_mv", "max": 5.1, "unit": "mV"}
MARGIN = {"name": "phase_margin_sample", "figure": "stability.pm_sample_deg", "min": 60,
          "unit": "deg"}
OFFSET = {"name": "offset", "figure": "offset.offset_mv", "min": -1.5, "max": 1.5, "unit": "mV",
          "samples": 30, "statistic": "3sigma", "corners": ["typical", "slow_cold", "fast_hot"]}


def write_values(folder, lines):
    path = Path(folder, "values.csv")
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def summary_of(spec, lines, folder):
    values = datasheet.read_values(write_values(folder, lines), CORNERS)
    return datasheet.summarize(spec, values[spec["name"]], CORNERS, "typical")


# min, typ, max and margin

HELD_FIGURES = {"typical": 0.75, "slow_cold": 0.69, "slow_hot": 4.6, "fast_cold": 0.85,
                "fast_hot": 0.88}
MARGIN_FIGURES = {"typical": 75.5, "slow_cold": 61.2, "slow_hot": 74.0, "fast_cold": 74.9,
                  "fast_hot": 80.3}


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_max_row_either_order(tmp_path, order):
    lines = [f"function,{corner},{HELD_FIGURES[corner]},mV,schematic" for corner in order]
    summary = summary_of(HELD, lines, tmp_path)
    assert summary.least == pytest.approx(0.69)
    assert summary.greatest == pytest.approx(4.6)
    assert summary.typical == [pytest.approx(0.75)]
    assert summary.worst.corner == "slow_hot"
    assert summary.margin == pytest.approx(0.5)
    assert summary.missing == []


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_min_row_either_order(tmp_path, order):
    lines = [f"phase_margin_sample,{corner},{MARGIN_FIGURES[corner]},deg,schematic"
             for corner in order]
    summary = summary_of(MARGIN, lines, tmp_path)
    assert summary.least == pytest.approx(61.2)
    assert summary.greatest == pytest.approx(80.3)
    assert summary.typical == [pytest.approx(75.5)]
    assert summary.worst.corner == "slow_cold"
    assert summary.margin == pytest.approx(1.2)


def test_missed_limit_gives_negative_margin(tmp_path):
    lines = [f"phase_margin_sample,{corner},{57.5 if corner == 'fast_hot' else 70},deg,schematic"
             for corner in CORNERS]
    summary = summary_of(MARGIN, lines, tmp_path)
    assert summary.worst.corner == "fast_hot"
    assert summary.margin == pytest.approx(-2.5)


@pytest.mark.parametrize("low, high, worst", [(-0.40, 0.46, 0.46), (-0.52, 0.30, -0.52)])
def test_two_sided_row_takes_the_nearer_limit(tmp_path, low, high, worst):
    lines = []
    for corner in OFFSET["corners"]:
        where = f'"{corner}, 3sigma of 30 samples"'
        scale = 1.0 if corner == "fast_hot" else 0.5
        lines += [f"offset,{where},{low * scale},mV,schematic",
                  f"offset,{where},{high * scale},mV,schematic"]
    summary = summary_of(OFFSET, lines, tmp_path)
    assert summary.worst.value == pytest.approx(worst)
    assert summary.worst.corner == "fast_hot"
    assert summary.margin == pytest.approx(1.5 - abs(worst))
    assert sorted(summary.typical) == [pytest.approx(low / 2), pytest.approx(high / 2)]


def test_corner_left_out_is_reported(tmp_path):
    lines = [f"function,{corner},0.8,mV,schematic" for corner in CORNERS if corner != "slow_cold"]
    assert summary_of(HELD, lines, tmp_path).missing == ["slow_cold"]


def test_limit_and_conditions_text():
    assert datasheet.limit_text(HELD) == "at most 5.1"
    assert datasheet.limit_text(MARGIN) == "at least 60"
    assert datasheet.limit_text(OFFSET) == "-1.5 to 1.5"
    assert datasheet.conditions_text(HELD, CORNERS) == "every corner"
    noise = {"corners": ["typical", "slow_hot"], "at": {"temp": 85}}
    assert datasheet.conditions_text(noise, CORNERS) == "typical, slow_hot, 85 C"


def test_escape_keeps_bars_out_of_substitutions():
    assert datasheet.escape("|mean| + 3 sigma") == "\\|mean\\| + 3 sigma"


# missing and garbled inputs

def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.InputError, match="values.csv: missing"):
        datasheet.read_values(tmp_path / "values.csv", CORNERS)


def test_missing_values_stop_the_script(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path)]) == 1
    assert "values.csv" in capsys.readouterr().err


@pytest.mark.parametrize("line, words", [
    ("function,typical,0.75,mV", "line 3 has 4 fields"),
    ("function,typical,0.7S,mV,schematic", "line 3: value '0.7S' is not a number"),
    ("function,typical,nan,mV,schematic", "line 3: value 'nan' is not finite"),
    ("function,tipical,0.75,mV,schematic", "names no corner"),
])
def test_garbled_line_fails(tmp_path, line, words):
    path = write_values(tmp_path, ["function,slow_cold,0.69,mV,schematic", line])
    with pytest.raises(datasheet.InputError, match="values.csv") as error:
        datasheet.read_values(path, CORNERS)
    assert words in str(error.value)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value,unit\nfunction,0.75,mV\n")
    with pytest.raises(datasheet.InputError, match="values.csv: line 1"):
        datasheet.read_values(path, CORNERS)


def test_missing_spectrum_fails(tmp_path):
    path = tmp_path / "spec" / "model_sndr" / "slow_hot" / "spectrum.csv"
    with pytest.raises(datasheet.InputError, match="spectrum.csv: missing"):
        datasheet.read_spectrum(path)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("bin,frequency_hz,power_dbfs\n0,0,-120\n1,4882.8\n")
    with pytest.raises(datasheet.InputError, match="spectrum.csv: line 3 has 2 fields"):
        datasheet.read_spectrum(path)


def test_spectrum_columns(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("bin,frequency_hz,power_dbfs\n0,0,-120\n1,4882.8125,-95.5\n2,9765.625,-0.4\n")
    spectrum = datasheet.read_spectrum(path)
    assert list(spectrum["bin"]) == [0, 1, 2]
    assert spectrum["power_dbfs"][2] == pytest.approx(-0.4)


def test_transfer_levels_need_nine_lines(tmp_path):
    path = tmp_path / "transfer_levels.txt"
    rows = "".join(f" {index} {0.1 * index} {0.1 * index} 0\n" for index in range(8))
    path.write_text(" level x y residual\n" + rows)
    with pytest.raises(datasheet.InputError, match="transfer_levels.txt: 8 data lines, 9"):
        datasheet.read_columns(path, datasheet.LEVEL_COLUMNS, datasheet.LEVELS)


def test_loop_file_without_a_column_fails(tmp_path):
    path = tmp_path / "stability_loop_hold.txt"
    path.write_text(" frequency loop_db\n 1e3 60\n 1e4 59\n")
    with pytest.raises(datasheet.InputError, match="lacks loop_phase"):
        datasheet.read_columns(path, datasheet.LOOP_COLUMNS)


# status and source

def test_table_status_with_escaped_bars(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Status |\n|---|---|---|\n"
                    "| Offset, \\|mean\\| + 3 sigma | at most 1.5 | met on the schematic |\n"
                    "| Model SNDR | at least 50 | not measured |\n")
    statuses = datasheet.read_statuses(path)
    assert statuses == {"Offset, |mean| + 3 sigma": "met on the schematic",
                        "Model SNDR": "not measured"}


def test_cells_listed_as_extracted_or_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench transfer\n* ota, extracted by Magic\n.subckt ota a b\n"
                    ".ends\n* clkgen\n.subckt clkgen clk f1\n.ends\n")
    assert datasheet.simulated_cells(path, ["ota", "clkgen", "bias"]) == {
        "ota": "extracted", "clkgen": "schematic"}


# rows that are unmet or not measured stay in the table

def corner_list():
    processes = {"typical": "tt", "slow": "ss", "fast": "ff"}
    return [{"name": name, "process": processes[name.split("_")[0]]} for name in CORNERS]


def small_run(folder):
    run = Path(folder, "run")
    bench = run / "spec" / "function" / "typical"
    bench.mkdir(parents=True)
    (bench / "cells.spice").write_text("* ota, extracted by Magic\n.subckt ota a b\n.ends\n"
                                       "* bias\n.subckt bias c d\n.ends\n")
    write_values(run / "spec", ["function,typical,5.6,mV,schematic"])
    (run / "spec" / "table.md").write_text(
        "| Row | Limit | Status |\n|---|---|---|\n"
        "| Held error | at most 5.1 | unmet on the schematic |\n"
        "| Model SNDR | at least 50 | not measured |\n")
    return run


def test_unmet_and_unmeasured_rows_are_listed(tmp_path):
    run = small_run(tmp_path)
    specs = [dict(HELD, about="Held error", corners=["typical"], locked=True),
             {"name": "model_sndr", "figure": "model_sndr.sndr_db", "min": 50, "unit": "dB",
              "about": "Model SNDR", "corners": ["slow_hot"], "locked": True}]
    config = datasheet.Config(tmp_path / "neesa.toml", corner_list(),
                              specs, [{"name": "ota", "layout": "ota.gds"}, {"name": "bias"}])
    values = datasheet.read_values(run / "spec" / "values.csv", CORNERS)
    statuses = datasheet.read_statuses(run / "spec" / "table.md")
    reason = "there is no [[bench]] named model_sndr yet"
    item = {"name": "model_sndr", "status": "fail", "text": reason}
    report = {"checks": {"spec": {"items": [item]}}}
    rows = datasheet.describe_rows(config, values, statuses, report, run)

    assert [row.status for row in rows] == ["unmet", "not measured"]
    assert rows[0].source == "extracted layout (ota), schematic (bias)"
    assert rows[0].summary.margin == pytest.approx(-0.5)
    assert rows[1].source == datasheet.MODEL_SOURCE
    text = "\n".join(datasheet.characteristics_lines(rows, config, "a test run"))
    assert "(``function``)" in text and "(``model_sndr``)" in text
    assert "-0.5 at typical" in text
    assert "no [[bench]] named model_sndr" in text


def test_met_row_that_misses_its_limit_fails(tmp_path):
    run = small_run(tmp_path)
    (run / "spec" / "table.md").write_text(
        "| Row | Limit | Status |\n|---|---|---|\n| Held error | at most 5.1 | met |\n")
    config = datasheet.Config(tmp_path / "neesa.toml", corner_list(),
                              [dict(HELD, about="Held error", corners=["typical"], locked=True)],
                              [{"name": "ota"}, {"name": "bias"}])
    values = datasheet.read_values(run / "spec" / "values.csv", CORNERS)
    statuses = datasheet.read_statuses(run / "spec" / "table.md")
    with pytest.raises(datasheet.InputError, match="table.md: function is marked met"):
        datasheet.describe_rows(config, values, statuses, {"checks": {}}, run)


def test_run_without_time_stamp_is_dated_by_values(tmp_path):
    values = write_values(tmp_path, [])
    label = datasheet.run_label(tmp_path, {"version": "1.6c", "verdict": "OPEN"}, values)
    assert "holds no time stamp" in label and "modification time" in label
    label = datasheet.run_label(tmp_path, {"time": "2026-01-02T03:04:05Z"}, values)
    assert "2026-01-02T03:04:05Z" in label


# from how far into the hold the model follows the transistors

TRANSIENT = {"name": "model_transient", "figure": "model_transient.transient_mv", "max": 1,
             "unit": "mV", "corners": ["typical", "slow_cold"]}


def transient_run(folder, logs):
    for corner, text in logs.items():
        path = Path(folder, "spec", "model_transient", corner)
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)
    return datasheet.Config(Path(folder, "neesa.toml"), [{"name": name} for name in CORNERS],
                            [TRANSIENT], [])


def reads(five, eight, fourteen):
    return (f"transient_tone_mv = 0.2\ntransient_5ns_mv = {five}\ntransient_8ns_mv = {eight}\n"
            f"transient_14ns_mv = {fourteen}\ntransient_mv = {fourteen}\n")


@pytest.mark.parametrize("typical, slow_cold, first", [
    ((0.4, 0.2, 0.1), (0.9, 0.5, 0.3), 5),
    ((0.4, 0.2, 0.1), (5.5, 11.1, 0.34), 14),
    ((0.4, 0.2, 0.1), (5.5, 0.8, 0.3), 8),
    ((0.4, 1.2, 0.1), (0.5, 0.8, 0.3), 14),
    ((0.4, 0.2, 0.1), (5.5, 11.1, 1.3), None),
])
def test_model_follows_from_the_earliest_read_that_stays_within_1_mv(tmp_path, typical, slow_cold,
                                                                     first):
    config = transient_run(tmp_path, {"typical": reads(*typical), "slow_cold": reads(*slow_cold)})
    table = datasheet.read_model_hold(tmp_path, config)
    assert table == {"typical": list(typical), "slow_cold": list(slow_cold)}
    assert datasheet.model_follows_from(table) == first


def test_model_hold_without_a_read_fails(tmp_path):
    config = transient_run(tmp_path, {"typical": reads(0.4, 0.2, 0.1),
                                      "slow_cold": "transient_5ns_mv = 0.9\ntransient_mv = 0.3\n"})
    with pytest.raises(datasheet.InputError, match="prints no transient_8ns_mv"):
        datasheet.read_model_hold(tmp_path, config)


def test_model_hold_statement_names_the_read(tmp_path):
    table = {"typical": [0.4, 0.2, 0.1], "slow_cold": [5.5, 11.1, 0.34]}
    text = " ".join(datasheet.model_hold_lines(table, "the run"))
    assert "From 14 ns into the hold on" in text
    assert "11.1" in text
