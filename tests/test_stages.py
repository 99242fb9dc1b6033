import json
import subprocess
import sys

import pytest

from keffaudit import stages

PYTHON = sys.executable


def write_reference(path, seconds):
    path.write_text(json.dumps({"arc": "CLK to Q", "arc_deck_cpu_s": seconds}))
    return path


def records(path):
    return [json.loads(line) for line in path.read_text().splitlines()]


def test_failing_command_passes_its_status_and_is_recorded(tmp_path):
    record = tmp_path / "stages.jsonl"
    done = subprocess.run([PYTHON, "-m", "keffaudit.stages", "--record", str(record),
                           "--reference", str(tmp_path / "absent.json"), "fails", "--",
                           PYTHON, "-c", "raise SystemExit(3)"], capture_output=True, text=True)

    assert done.returncode == 3
    assert done.stdout.startswith("stage fails: ")
    assert "absent.json" in done.stderr
    [entry] = records(record)
    assert entry["stage"] == "fails"
    assert entry["status"] == 3


def test_grandchild_cpu_is_counted(tmp_path):
    record = tmp_path / "stages.jsonl"
    spent = tmp_path / "spent"
    busy = (f"import time; sum(i * i for i in range(2000000)); "
            f"open({str(spent)!r}, 'w').write(str(time.process_time()))")
    status = stages.run_stage("busy", ["sh", "-c", f'"{PYTHON}" -c "{busy}"'], record,
                              write_reference(tmp_path / "reference.json", 0.5))

    assert status == 0
    [entry] = records(record)
    assert entry["cpu_s"] >= float(spent.read_text()) > 0
    # cpu_s is recorded to 1 ms, which moves the ratio by up to 1e-3 against a 0.5 s unit
    assert entry["reference_decks"] == pytest.approx(entry["cpu_s"] / 0.5, abs=2e-3)


@pytest.mark.parametrize("content", [None, "{\"arc_deck_cpu_s\": ", "{\"arc_deck_cpu_s\": 0}",
                                     "{\"arc_deck_cpu_s\": \"15\"}", "[15]"])
def test_bad_reference_fails_naming_the_file(tmp_path, capsys, content):
    reference = tmp_path / "reference.json"
    if content is not None:
        reference.write_text(content)
    status = stages.run_stage("short", [PYTHON, "-c", "pass"], tmp_path / "stages.jsonl", reference)

    assert status != 0
    assert str(reference) in capsys.readouterr().err
    with pytest.raises(stages.StageError, match="reference.json"):
        stages.reference_seconds(reference)


def test_reference_units(tmp_path, capsys, monkeypatch):
    readings = iter([100.0, 130.0])
    monkeypatch.setattr(stages, "child_cpu", lambda: next(readings))
    record = tmp_path / "stages.jsonl"
    status = stages.run_stage("audit", [PYTHON, "-c", "pass"], record,
                              write_reference(tmp_path / "reference.json", 15.0))

    assert status == 0
    assert capsys.readouterr().out.strip().endswith("30.0 CPU s, 2.00 reference decks")
    assert records(record)[0]["reference_decks"] == 2.0
    assert "2.00" in stages.table(stages.read_record(record)).splitlines()[1]


def test_table_rejects_a_garbled_record(tmp_path, capsys):
    record = tmp_path / "stages.jsonl"
    record.write_text(json.dumps({"stage": "audit", "wall_s": 1.0, "cpu_s": 2.0}) + "\n{\"stage\": \n")

    assert stages.main(["--record", str(record), "--table"]) == 1
    assert f"{record} line 2" in capsys.readouterr().err
    assert stages.main(["--record", str(tmp_path / "absent.jsonl"), "--table"]) == 1


def test_stage_cpu_takes_its_bounds_and_reruns_and_no_other_stage():
    from types import SimpleNamespace

    from keffaudit.characterise.library import ngspice_cpu

    runner = SimpleNamespace(cpu={"delay and slew tables": 10.0, "delay and slew tables, bounds": 2.5,
                                  "delay and slew tables, rerun 1": 0.25, "pin capacitance": 4.0,
                                  "delay and slew tablesx": 100.0})
    found = ngspice_cpu(runner, ("delay and slew tables", "pin capacitance"))
    assert found == {"delay and slew tables": 12.8, "pin capacitance": 4.0}
