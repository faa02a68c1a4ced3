import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import extraction_table as et  # noqa: E402

CASES = ROOT / "tests" / "cases" / "extraction_table"

# one value a run for each figure, so that every cell of the table has a known answer
KNOWN = {
    "schematic": {
        ("pump", "tt"): {"q_up_fc_a_v90_trim16": [151.2], "charge_shift_pct": [-5.0, -4.2, -4.6, -4.4],
                         "up_down_pct": [1.5, -2.25], "sel_kick_fc": [0.42, -4.3], "cpu_minutes": [3.21]},
        ("pump", "ss"): {"charge_shift_pct": [-10.0, -5.0], "up_down_pct": [-2.8, 3.7], "sel_kick_fc": [-4.3, 1.9],
                         "cpu_minutes": [3.5]},
        ("pump", "ff"): {"charge_shift_pct": [2.3, 4.9], "up_down_pct": [0.7, 3.6], "sel_kick_fc": [0.2],
                         "cpu_minutes": [3.4]},
        ("split", "tt"): {"ab_mismatch_pct_0v45_code-32": [0.0002], "ab_mismatch_pct": [0.0001],
                          "cpu_minutes": [7.8]},
        ("cancel", "ss"): {"suppression_db": [19.35], "lms_gain": [0.957], "cpu_minutes": [27.7]},
        ("spur", "tt"): {"ref_spur_dbc": [-51.51], "cpu_minutes": [14.0]},
        ("spur", "ss"): {"ref_spur_dbc": [-53.79], "cpu_minutes": [14.8]},
        ("spur", "ff"): {"ref_spur_dbc": [-50.34], "cpu_minutes": [17.7]},
    },
    "extracted": {
        ("pump", "tt"): {"q_up_fc_a_v90_trim16": [140.0], "charge_shift_pct": [2.5, -7.0],
                         "up_down_pct": [-3.0, 4.0], "sel_kick_fc": [1.0], "cpu_minutes": [6.5]},
        ("pump", "ss"): {"charge_shift_pct": [6.0, -8.0], "up_down_pct": [9.5], "sel_kick_fc": [2.0, -8.0],
                         "cpu_minutes": [8.5]},
        ("pump", "ff"): {"charge_shift_pct": [1.0, 2.0], "up_down_pct": [-4.0, 6.0], "sel_kick_fc": [-1.5],
                         "cpu_minutes": [8.2]},
        ("split", "tt"): {"ab_mismatch_pct": [0.051], "cpu_minutes": [12.6]},
        ("cancel", "ss"): {"suppression_db": [18.1], "lms_gain": [0.9], "cpu_minutes": [40.5]},
        ("spur", "tt"): {"ref_spur_dbc": [-49.0], "cpu_minutes": [20.0]},
        ("spur", "ss"): {"ref_spur_dbc": [-52.0], "cpu_minutes": [21.0]},
        ("spur", "ff"): {"ref_spur_dbc": [-48.5], "cpu_minutes": [22.0]},
    },
}


def write_run(folder: Path, form: str, bench: str, corner: str, figures: dict, extra: str = "") -> Path:
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    shutil.copy(CASES / f"{form}_cells.spice", run / "cells.spice")
    lines = ["progress: run running for 1.0 min, 1.0 CPU min", "note: a remark", "# a comment"]
    lines += [f"{name} = {value}" for name, values in figures.items() for value in values]
    (run / "command.log").write_text("\n".join(lines) + "\n" + extra)
    return run


def write_form(root: Path, form: str, skip=()) -> list[Path]:
    """Each bench in an output folder of its own, as separate signoff sim runs leave them."""
    folders = []
    for (bench, corner), figures in KNOWN[form].items():
        if (bench, corner) in skip:
            continue
        folder = root / form / f"{bench}_{corner}"
        write_run(folder, form, bench, corner, figures)
        folders.append(folder)
    return folders


def arguments(tmp_path: Path, schematic=None, extracted=None) -> list[str]:
    schematic = schematic if schematic is not None else write_form(tmp_path, "schematic")
    extracted = extracted if extracted is not None else write_form(tmp_path, "extracted")
    return (["--schematic", "491c32e", *map(str, schematic)]
            + ["--extracted", "abc1234", *map(str, extracted)])


def row(output: str, label: str, place: str) -> list[str]:
    for line in output.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells[:2] == [label, place]:
            return cells[2:]
    raise AssertionError(f"no row {label} at {place} in\n{output}")


def test_known_table(tmp_path, capsys):
    assert et.main(arguments(tmp_path)) == 0
    output = capsys.readouterr().out
    assert "schematic (commit 491c32e)" in output and "extracted (commit abc1234)" in output
    assert row(output, "UP charge, 1.5 T_VCO lead, half A at 0.9 V, trim 16", "pump, tt") == ["151.2 fC", "140.0 fC"]
    # ranges from values in rising and in falling order
    assert row(output, "pump charge at 0.45 and 1.35 V against 0.9 V", "pump, tt") == ["-5.0 to -4.2 %",
                                                                                      "-7.0 to 2.5 %"]
    assert row(output, "UP against DN", "pump, tt") == ["-2.25 to 1.5 %", "-3.0 to 4.0 %"]
    assert row(output, "sel kick, nominal devices", "pump, tt") == ["-4.3 to 0.42 fC", "1.0 fC"]
    assert row(output, "pump charge at 0.45 and 1.35 V against 0.9 V", "pump, ss") == ["-10.0 to -5.0 %",
                                                                                      "-8.0 to 6.0 %"]
    assert row(output, "UP against DN", "pump, ff") == ["0.7 to 3.6 %", "-4.0 to 6.0 %"]
    assert row(output, "sel kick, nominal devices", "pump, ss") == ["-4.3 to 1.9 fC", "-8.0 to 2.0 fC"]
    assert row(output, "CPU minutes", "pump, ff") == ["3.4", "8.2"]
    assert row(output, "A/B mismatch, worst voltage", "split, tt") == ["0.0001 %", "0.051 %"]
    assert row(output, "suppression without mismatch", "cancel, ss") == ["19.35 dB", "18.1 dB"]
    assert row(output, "LMS gain", "cancel, ss") == ["0.957", "0.9"]
    assert row(output, "reference spur", "spur, tt") == ["-51.51 dBc", "-49.0 dBc"]
    assert row(output, "reference spur", "spur, ss") == ["-53.79 dBc", "-52.0 dBc"]
    assert row(output, "reference spur", "spur, ff") == ["-50.34 dBc", "-48.5 dBc"]
    assert row(output, "CPU minutes", "cancel, ss") == ["27.7", "40.5"]
    assert row(output, "CPU minutes", "spur, ff") == ["17.7", "22.0"]


def test_forms_in_one_folder(tmp_path, capsys):
    """Several benches under one output folder, as one signoff sim of several benches leaves them."""
    for form in et.FORMS:
        for (bench, corner), figures in KNOWN[form].items():
            write_run(tmp_path / form, form, bench, corner, figures)
    assert et.main(["--schematic", "491c32e", str(tmp_path / "schematic"),
                    "--extracted", "abc1234", str(tmp_path / "extracted")]) == 0
    assert row(capsys.readouterr().out, "reference spur", "spur, ss") == ["-53.79 dBc", "-52.0 dBc"]


def test_missing_run_fails(tmp_path, capsys):
    extracted = write_form(tmp_path, "extracted", skip=[("spur", "ff")])
    assert et.main(arguments(tmp_path, extracted=extracted)) == 1
    assert "no extracted run of bench spur at ff" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert et.main(arguments(tmp_path, schematic=[tmp_path / "nowhere"])) == 1
    assert "nowhere is missing" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    extracted = write_form(tmp_path, "extracted", skip=[("cancel", "ss")])
    folder = tmp_path / "extracted" / "cancel_again"
    figures = dict(KNOWN["extracted"][("cancel", "ss")])
    del figures["suppression_db"]
    write_run(folder, "extracted", "cancel", "ss", figures)
    assert et.main(arguments(tmp_path, extracted=extracted + [folder])) == 1
    assert "printed no suppression_db" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    schematic = write_form(tmp_path, "schematic")
    (tmp_path / "schematic" / "pump_tt" / "spec" / "pump" / "tt" / "command.log").unlink()
    assert et.main(arguments(tmp_path, schematic=schematic)) == 1
    assert "no schematic run of bench pump at tt" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    extracted = write_form(tmp_path, "extracted", skip=[("spur", "tt")])
    folder = tmp_path / "extracted" / "spur_garbled"
    write_run(folder, "extracted", "spur", "tt", KNOWN["extracted"][("spur", "tt")], "ref_spur_dbc -49.0\n")
    assert et.main(arguments(tmp_path, extracted=extracted + [folder])) == 1
    assert "unread line" in capsys.readouterr().err


def test_figure_not_a_number_fails(tmp_path, capsys):
    extracted = write_form(tmp_path, "extracted", skip=[("spur", "tt")])
    folder = tmp_path / "extracted" / "spur_nan"
    write_run(folder, "extracted", "spur", "tt", {"ref_spur_dbc": ["-4x9"], "cpu_minutes": [1.0]})
    assert et.main(arguments(tmp_path, extracted=extracted + [folder])) == 1
    assert "ref_spur_dbc is not a number" in capsys.readouterr().err


def test_wrong_form_fails(tmp_path, capsys):
    """An extracted column that simulated the schematic is refused, and so is the reverse."""
    schematic = write_form(tmp_path, "schematic")
    extracted = write_form(tmp_path, "extracted")
    assert et.main(["--schematic", "491c32e", *map(str, extracted),
                    "--extracted", "abc1234", *map(str, schematic)]) == 1
    assert "simulated the extracted split_pump, not the schematic one" in capsys.readouterr().err


def test_run_twice_fails(tmp_path, capsys):
    extracted = write_form(tmp_path, "extracted")
    folder = tmp_path / "extracted" / "spur_again"
    write_run(folder, "extracted", "spur", "tt", KNOWN["extracted"][("spur", "tt")])
    assert et.main(arguments(tmp_path, extracted=extracted + [folder])) == 1
    assert "bench spur at tt ran in both" in capsys.readouterr().err
