"""Process kit paths and the cell netlists read from it."""

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = {
    "sky130A": {
        "library": "sky130_fd_sc_hd",
        "liberty": "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        "spice": "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "models": "libs.tech/combined/sky130.lib.spice",
        "lef": "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        "techlef": "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
    },
}

TYPICAL = "tt_025C_1v80"

# the specification's six sequential cells
CELLS = (
    "sky130_fd_sc_hd__dfxtp_1",
    "sky130_fd_sc_hd__dfrtp_4",
    "sky130_fd_sc_hd__sdfxtp_2",
    "sky130_fd_sc_hd__edfxtp_1",
    "sky130_fd_sc_hd__dlxtp_1",
    "sky130_fd_sc_hd__dlclkp_4",
)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    corner: str = TYPICAL
    model_section: str = "tt"

    def _path(self, key):
        path = self.root / KITS[self.name][key].format(corner=self.corner)
        if not path.is_file():
            raise KitError(f"kit {self.name}: {key} file {path} is missing")
        return path

    @property
    def library(self):
        return KITS[self.name]["library"]

    @property
    def liberty(self):
        return self._path("liberty")

    @property
    def spice(self):
        return self._path("spice")

    @property
    def models(self):
        return self._path("models")

    @property
    def lef(self):
        return self._path("lef")

    @property
    def techlef(self):
        return self._path("techlef")

    def cell_area(self, cell):
        """Width times height of the cell's LEF macro, in square micrometres."""
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                          text, re.MULTILINE | re.DOTALL)
        size = match and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1), re.MULTILINE)
        if not size:
            raise KitError(f"{cell}: no LEF macro with a SIZE")
        return float(size.group(1)) * float(size.group(2))

    def cell_netlist(self, cell):
        return subcircuit(self.spice.read_text(), cell)


def open_kit(name="sky130A", pdk_root=None, corner=TYPICAL):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(KITS))}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Kit(name, Path(root) / name, corner)
    if not kit.root.is_dir():
        raise KitError(f"kit {name} not found under {root}")
    return kit


def subcircuit(text, cell):
    """The text of one .subckt, continuation lines kept."""
    pattern = re.compile(
        rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?",
        re.IGNORECASE | re.MULTILINE | re.DOTALL,
    )
    found = pattern.findall(text)
    if len(found) != 1:
        raise KitError(f"{cell}: found {len(found)} subcircuits in the kit SPICE, expected 1")
    return found[0]


def subcircuit_ports(text):
    header = []
    for line in text.splitlines():
        if header and not line.startswith("+"):
            break
        if line.lower().startswith(".subckt") or line.startswith("+"):
            header.extend(line.lstrip("+").split())
    return header[2:]


def model_files(models, section):
    """The model library file, its section text and every file that section includes."""
    text = models.read_text()
    match = re.search(
        rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$",
        text, re.MULTILINE | re.DOTALL,
    )
    if not match:
        raise KitError(f"{models}: no section {section}")
    body = match.group(1)
    files = []
    pending = [(models.parent, body)]
    while pending:
        base, chunk = pending.pop()
        for include in re.findall(r"^\.include\s+(\S+)", chunk, re.MULTILINE):
            path = (base / include.strip("'\"")).resolve()
            if not path.is_file():
                raise KitError(f"{models}: section {section} includes missing {path}")
            files.append(path)
            pending.append((path.parent, path.read_text(errors="replace")))
    return body, files


DEFINITION = re.compile(r"^\s*\.(subckt|model)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
DEVICE = re.compile(r"\b(sky130_fd_pr__\w+)")


def devices_in(netlists):
    """Device names that the netlists instantiate."""
    return sorted({name for text in netlists for name in DEVICE.findall(text)})


def defines(names, devices):
    return any(name.lower() == device.lower() or name.lower().startswith(device.lower() + "__")
               for name in names for device in devices)


@functools.lru_cache(maxsize=None)
def device_model_files(models, section, devices):
    """The files of a model-library section that a deck of these devices needs: every file
    that defines one of them and every file of parameters or options alone, in the order
    the section includes them. A file that includes others and defines nothing is opened
    instead of included."""
    body, _ = model_files(models, section)
    kept = []

    def walk(base, text):
        for include in INCLUDE.findall(text):
            path = (base / include.strip("'\"")).resolve()
            content = path.read_text(errors="replace")
            names = [name for _, name in DEFINITION.findall(content)]
            if names:
                if defines(names, devices):
                    kept.append(path)
            elif INCLUDE.search(content):
                statements = [line for line in content.splitlines()
                              if line.strip() and not line.lstrip().startswith(("*", ".include"))]
                if statements:
                    kept.append(path)
                else:
                    walk(path.parent, content)
            else:
                kept.append(path)
    walk(models.parent, body)
    missing = [device for device in devices
               if not any(defines([n for _, n in DEFINITION.findall(path.read_text(errors="replace"))],
                                  [device]) for path in kept)]
    if missing:
        raise KitError(f"{models}: section {section} defines none of {missing}")
    return [line for line in body.splitlines() if line.strip().lower().startswith(".param")], kept


def device_models(models, section, netlists):
    """Lines that load the section's models of the devices in NETLISTS, in place of .lib."""
    params, files = device_model_files(Path(models), section, tuple(devices_in(netlists)))
    return "\n".join(params + [f'.include "{path}"' for path in files])
