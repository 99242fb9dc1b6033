import pytest

from keffaudit import spice
from keffaudit.arcs import AUDITED_TYPES, delay_arcs
from keffaudit.ceff import arc_row, fractions, full_swing, scale_pi
from keffaudit.liberty.table import SLEW_VARIABLES
from keffaudit.nets.spef import read_spef_file
from keffaudit.reduce.moments import Pi, Reduction, reduce_net
from keffaudit.reduce.subcircuit import pi_subcircuit, subcircuit_name

from conftest import CASES

NET = "line1_s1"
FLOP = "sky130_fd_sc_hd__dfxtp_1"


def ngspice_charge(pi_farads, ramp_s, match_s, vdd, tmp_path):
    """Charge that an ideal ramp source delivers into the pi subcircuit up to MATCH_S."""
    reduction = Reduction(NET, "rise", (0.0, 0.0, 0.0), pi_farads, {}, {}, [])
    text = spice.render(spice.template("pi_ramp_charge.sp"), {
        "ramp": f"{ramp_s:.6e}", "vdd": vdd, "subcircuit": subcircuit_name(NET, "rise"),
        "step": f"{ramp_s / 20000:.3e}", "stop": f"{1.2 * ramp_s:.6e}", "match": f"{match_s:.6e}"})
    deck = spice.Deck("pi_ramp_charge", text, {"pi.sp": pi_subcircuit(reduction)}, ["charge"])
    # the source current flows into its positive node, so delivered charge is negative
    return -spice.run(deck, tmp_path)["charge"]


@pytest.fixture(scope="module")
def converged(kit_library):
    header, cells = kit_library
    net = read_spef_file(CASES / "nets" / f"{NET}.spef")[NET]
    reduction = reduce_net(net, cells, header.capacitance_scale, edges=("rise",))[0]
    arc = next(arc for arc in delay_arcs(cells[FLOP], AUDITED_TYPES) if arc.related_pin == "CLK")
    slew = float(arc.tables["cell_rise"].indices[arc.tables["cell_rise"].axis(SLEW_VARIABLES)][0])
    row = arc_row("kit", arc, "rise", NET, scale_pi(reduction.pi, header), slew, header)
    return header, reduction, row


def test_ngspice_charge_matches_ceff(converged, ngspice, tmp_path):
    header, reduction, row = converged
    share = fractions(header, "rise")[0]
    ramp = full_swing(header, "rise", row.delay.table_slew) * header.time_scale
    charge = ngspice_charge(reduction.pi, ramp, share * ramp, header.vdd, tmp_path)
    ceff_charge = row.delay.ceff * header.capacitance_scale * share * header.vdd
    assert ceff_charge == pytest.approx(charge, rel=0.01)


def test_swapped_pi_misses_the_ceff_charge(converged, ngspice, tmp_path):
    header, reduction, row = converged
    share = fractions(header, "rise")[0]
    ramp = full_swing(header, "rise", row.delay.table_slew) * header.time_scale
    swapped = Pi(reduction.pi.c1, reduction.pi.rpi, reduction.pi.c2)
    charge = ngspice_charge(swapped, ramp, share * ramp, header.vdd, tmp_path)
    ceff_charge = row.delay.ceff * header.capacitance_scale * share * header.vdd
    assert abs(ceff_charge / charge - 1) > 0.03
