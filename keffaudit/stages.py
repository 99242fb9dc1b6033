"""Wall and CPU seconds of one build stage, and the table of a run's stages."""

import argparse
import json
import math
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

RECORD = "build/reports/stages.jsonl"


class StageError(Exception):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reference_seconds(path):
    """CPU seconds of the reference deck, as the arc benchmark wrote them."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise StageError(f"reference {path} is missing; run python -m keffaudit benchmark arc "
                         f"--reference {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StageError(f"reference {path} is unreadable: {error}") from None
    seconds = data.get("arc_deck_cpu_s") if isinstance(data, dict) else None
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) \
            or not math.isfinite(seconds) or seconds <= 0:
        raise StageError(f"reference {path} holds no positive arc_deck_cpu_s")
    return float(seconds)


def exit_status(returncode):
    # A negative return code is a signal, which the shell reports as 128 plus its number.
    return 128 - returncode if returncode < 0 else returncode


def run_stage(name, command, record=RECORD, reference=None):
    """Runs COMMAND, records and prints its times, and returns the status to exit with."""
    before = child_cpu()
    start = time.monotonic()
    try:
        status = exit_status(subprocess.run(command).returncode)
    except OSError as error:
        print(f"stage {name}: {error}", file=sys.stderr)
        status = 127
    wall = time.monotonic() - start
    cpu = child_cpu() - before

    entry = {"stage": name, "command": command, "status": status,
             "wall_s": round(wall, 3), "cpu_s": round(cpu, 3)}
    line = f"stage {name}: {wall:.1f} s wall, {cpu:.1f} CPU s"
    problem = None
    if reference is not None:
        entry["reference"] = str(reference)
        try:
            unit = reference_seconds(reference)
        except StageError as error:
            problem = str(error)
        else:
            entry["reference_cpu_s"] = unit
            entry["reference_decks"] = round(cpu / unit, 4)
            line += f", {cpu / unit:.2f} reference decks"

    record = Path(record)
    try:
        record.parent.mkdir(parents=True, exist_ok=True)
        with record.open("a") as stream:
            stream.write(json.dumps(entry) + "\n")
    except OSError as error:
        problem = problem or f"stage record {record} is not writable: {error}"
    print(line, flush=True)
    if problem:
        print(f"stage {name}: {problem}", file=sys.stderr)
        return status or 1
    return status


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise StageError(f"stage record {path} is missing")
    entries = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(text)
            decks = entry.get("reference_decks")
            entries.append((str(entry["stage"]), float(entry["wall_s"]), float(entry["cpu_s"]),
                            None if decks is None else float(decks)))
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise StageError(f"stage record {path} line {number} is unreadable: {error!r}") from None
    if not entries:
        raise StageError(f"stage record {path} is empty")
    return entries


def table(entries):
    width = max(len("total"), *(len(name) for name, *_ in entries))
    lines = [f"{'stage':<{width}}  {'wall s':>8}  {'CPU s':>8}  {'reference decks':>15}"]
    for name, wall, cpu, decks in entries:
        shown = "-" if decks is None else f"{decks:.2f}"
        lines.append(f"{name:<{width}}  {wall:>8.1f}  {cpu:>8.1f}  {shown:>15}")

    all_decks = [decks for *_, decks in entries]
    total = "-" if None in all_decks else f"{sum(all_decks):.2f}"
    lines.append(f"{'total':<{width}}  {sum(wall for _, wall, _, _ in entries):>8.1f}  "
                 f"{sum(cpu for _, _, cpu, _ in entries):>8.1f}  {total:>15}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    split = argv.index("--") if "--" in argv else len(argv)
    command = argv[split + 1:]

    parser = argparse.ArgumentParser(
        prog="python -m keffaudit.stages",
        usage="%(prog)s [--record FILE] [--reference FILE] NAME -- COMMAND ...\n"
              "       %(prog)s [--record FILE] --table")
    parser.add_argument("name", nargs="?")
    parser.add_argument("--record", default=RECORD, help="JSON lines, one per stage")
    parser.add_argument("--reference",
                        help="the arc benchmark's JSON; each stage's CPU is also given in its decks")
    parser.add_argument("--table", action="store_true", help="print every stage of the record")
    arguments = parser.parse_args(argv[:split])

    if arguments.table:
        if arguments.name or command:
            parser.error("--table takes no stage or command")
        try:
            print(table(read_record(arguments.record)))
        except StageError as error:
            print(f"stages: {error}", file=sys.stderr)
            return 1
        return 0
    if not arguments.name or not command:
        parser.error("a stage needs a NAME and a command after --")

    # make's interrupt reaches the command too, so this process waits for its status.
    signal.signal(signal.SIGINT, lambda number, frame: None)
    return run_stage(arguments.name, command, arguments.record, arguments.reference)


if __name__ == "__main__":
    sys.exit(main())
