"""OpenSTA runs: a Tcl script with its variables, and checks of what it printed."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..nets.spef import read_spef_file

SCRIPTS = Path(__file__).parent
TIMEOUT_SECONDS = 300
ALARM = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
SOLVER_MESSAGE = "delay_calc: "


class StaError(Exception):
    pass


def tcl_word(value):
    text = str(value.resolve() if isinstance(value, Path) else value)
    return "{" + text + "}" if not re.search(r"[{}\\]", text) else '"' + re.sub(r'([\\"$\[\]])', r"\\\1", text) + '"'


def tcl_value(value):
    if isinstance(value, (list, tuple)):
        return "[list " + " ".join(tcl_value(item) for item in value) + "]"
    return tcl_word(value)


def run_script(script, variables, work_dir, executable="sta"):
    """Output lines of sta running SCRIPT after setting VARIABLES; any Warning or Error fails."""
    script = Path(script)
    if not script.is_file():
        raise StaError(f"Tcl script {script} is missing")
    for name, value in variables.items():
        for path in (value if isinstance(value, (list, tuple)) else [value]):
            if isinstance(path, Path) and not path.is_file():
                raise StaError(f"{name}: file {path} is missing")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    top = work_dir / "run.tcl"
    lines = [f"set {name} {tcl_value(value)}" for name, value in variables.items()]
    # a failed DMP solve is printed only under this flag
    lines.append("sta::set_debug dcalc_error 1")
    lines.append(f"source {tcl_word(script.resolve())}")
    top.write_text("\n".join(lines) + "\n")

    log = work_dir / "sta.out"
    try:
        done = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(top)],
                              cwd=work_dir, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise StaError(f"{executable} is not installed") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"{executable} ran past {TIMEOUT_SECONDS} s on {top}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    # the delay calculator's debug messages are read by the callers, which record them
    alarms = [line for line in output.splitlines()
              if ALARM.search(line) and not line.startswith(SOLVER_MESSAGE)]
    if done.returncode != 0 or alarms:
        shown = alarms or output.splitlines()[-5:]
        raise StaError(f"{executable} exited with {done.returncode} on {top}; output in {log}\n"
                       + "\n".join(shown))
    return output.splitlines()


@dataclass
class Annotation:
    unannotated: list
    partial: list
    nets: dict


def parse_annotation(lines):
    """Unannotated and partial driver lists, and each report_net's capacitances in library units."""
    lists, counts, nets = {}, {}, {}
    section, net = None, None
    for line in lines:
        found = re.fullmatch(r"Found (\d+) (partially )?unannotated drivers\.", line.strip())
        heading = re.fullmatch(r"Net (\S+)", line.strip())
        value = re.fullmatch(r"(Pin|Wire|Total) capacitance: ([0-9.eE+]+)(?:-([0-9.eE+]+))?", line.strip())
        if found:
            section, net = ("partial" if found.group(2) else "unannotated"), None
            counts[section] = int(found.group(1))
            lists[section] = []
        elif heading:
            section, net = None, heading.group(1)
            nets[net] = {}
        elif value and net:
            low = float(value.group(2))
            nets[net][value.group(1).lower()] = (low, float(value.group(3) or low))
        elif section and line.startswith(" "):
            lists[section].append(line.strip())
    for section in ("unannotated", "partial"):
        if section not in counts:
            raise StaError(f"report_parasitic_annotation printed no count of {section} drivers")
        if counts[section] != len(lists[section]):
            raise StaError(f"report_parasitic_annotation counted {counts[section]} {section} drivers "
                           f"and listed {len(lists[section])}")
    return Annotation(lists["unannotated"], lists["partial"], nets)


def annotate(verilog, spef, top, nets, liberty_files, work_dir, script=SCRIPTS / "annotate.tcl"):
    """Read a design with its SPEF; fail unless every named net is annotated and reported."""
    lines = run_script(script, {
        "liberty_files": [Path(path) for path in liberty_files], "verilog": Path(verilog),
        "top": top, "spef": Path(spef), "nets": list(nets)}, work_dir)
    annotation = parse_annotation(lines)
    if annotation.partial:
        raise StaError(f"partially annotated drivers: {' '.join(annotation.partial)}")
    written = read_spef_file(spef)
    for net in nets:
        if net not in written:
            raise StaError(f"{spef} holds no net {net}")
        driver = written[net].driver.name.replace(":", "/")
        if driver in annotation.unannotated:
            raise StaError(f"driver {driver} of net {net} is not annotated")
        if net not in annotation.nets or "wire" not in annotation.nets[net]:
            raise StaError(f"report_net printed no wire capacitance of {net}")
    return annotation


def parse_dcalc(lines):
    """Per input slew and output edge: OpenSTA's pi model, Ceff, delay and slew (library units),
    and the solver's failure messages, shared out by edge_failures."""
    results, graph, slew, edge = {}, {}, None, None
    for line in lines:
        text = line.strip()
        heading = re.fullmatch(r"slew (\S+)", text)
        arc = re.fullmatch(r"\S+ [\^v] -> \S+ ([\^v])", text)
        pi = re.fullmatch(r"Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)", text)
        value = re.fullmatch(r"(Delay|Slew) = (\S+)", text)
        failure = re.fullmatch(r"delay_calc: (.+)", text)
        if heading:
            slew, edge = float(heading.group(1)), None
            graph[slew] = []
        elif arc:
            if slew is None:
                raise StaError(f"report_dcalc arc {text!r} before any slew")
            edge = "rise" if arc.group(1) == "^" else "fall"
            results[(slew, edge)] = {"failures": []}
        elif failure:
            if slew is None:
                raise StaError(f"solver message {text!r} before any slew")
            (results[(slew, edge)]["failures"] if edge else graph[slew]).append(failure.group(1))
        elif pi and edge:
            names = ("c2", "rpi", "c1", "ceff")
            results[(slew, edge)].update(zip(names, map(float, pi.groups())))
        elif value and edge:
            results[(slew, edge)][value.group(1).lower()] = float(value.group(2))
    for key, found in results.items():
        missing = {"ceff", "delay", "slew"} - set(found)
        if missing:
            raise StaError(f"report_dcalc at slew {key[0]} {key[1]} printed no {' '.join(sorted(missing))}")
    if not results:
        raise StaError("report_dcalc printed no arc")
    for slew, messages in graph.items():
        found = {edge: values["failures"] for (at, edge), values in results.items() if at == slew}
        for edge, failures in edge_failures(found, messages).items():
            results[(slew, edge)]["failures"] = failures
    return results


def edge_failures(by_edge, graph):
    """Solver messages per output edge. A failure of the graph's calculation that report_dcalc
    does not repeat belongs to every edge, because its message names no edge."""
    if graph and not any(by_edge.values()):
        return {edge: list(graph) for edge in by_edge}
    return by_edge
