import pytest

from keffaudit import spice
from keffaudit.characterise.session import Session

DECK = """* session test
v1 a 0 dc 1
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
.endc
.end
"""


def deck():
    return spice.Deck("session_test", DECK, {}, [])


def measure(run_dir):
    return {"lines": (run_dir / "ngspice.log").exists()}


@pytest.mark.ngspice
def test_probe_runs_once_and_then_comes_from_the_cache(ngspice, tmp_path):
    commands = "tran 1n 10n\nwrite probe.raw v(b)\ndestroy all"
    with Session(deck(), tmp_path / "run", tmp_path / "cache", 60, version="t") as session:
        first = session.probe(commands, lambda run_dir: {"raw": (run_dir / "probe.raw").is_file()})
    with Session(deck(), tmp_path / "run2", tmp_path / "cache", 60, version="t") as session:
        second = session.probe(commands, lambda run_dir: {"raw": False})

    assert first == {"raw": True}
    assert second == first
    assert session.simulated == 0


@pytest.mark.ngspice
def test_an_ngspice_error_in_a_probe_fails(ngspice, tmp_path):
    with Session(deck(), tmp_path / "run", None, 60) as session:
        with pytest.raises(spice.SpiceError, match="ngspice said"):
            session.probe("alter @nothing[dc] = 2\ntran 1n 10n", measure)


def test_missing_ngspice_fails(tmp_path):
    with Session(deck(), tmp_path / "run", None, 60, executable="no-such-ngspice") as session:
        with pytest.raises(spice.SpiceError, match="not installed"):
            session.probe("tran 1n 10n", measure)


class Excuse:
    def __init__(self, text):
        self.text = text

    def __call__(self, line):
        return self.text in line


@pytest.mark.ngspice
def test_an_excused_message_and_its_abort_pass_and_others_fail(ngspice, tmp_path):
    with Session(deck(), tmp_path / "run", None, 60) as session:
        session.probe("alter @nothing[dc] = 2\ntran 1n 10n", measure, Excuse("nothing"))
        with pytest.raises(spice.SpiceError, match="ngspice said"):
            session.probe("alter @other[dc] = 2\ntran 1n 10n", measure, Excuse("nothing"))
