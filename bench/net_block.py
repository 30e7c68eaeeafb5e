"""The trim search's network deck alone, as the trim search runs it, for checks against the net bench."""

from bench import pa
from model import trim_search
from simulation import spice


def main():
    corner = pa.corner_from_env()
    deck = trim_search.block_deck("pa_net block deck", corner.header, corner.netlist,
                                  trim_search.read_body(trim_search.NET_DECK), corner.vdd_pa)
    log = spice.run(deck, corner.workdir / "trim_search", name="net_block")
    data = trim_search.parse_block_output(log)
    trim_search.check_net(data)
    z1 = data.z_drain[1]
    pa.report({"zdrain_re_ohm": z1.real, "zdrain_im_ohm": z1.imag})


if __name__ == "__main__":
    pa.main_guard(main)
