"""Fractional transistor loop bench (`frac`): lock at ratio 24.1 with the RTL in co-simulation.

Started by signoff at tt (and with wire loads doubled). The loop of benches/loop.py, with the
divider bits p[3:0] and the CDAC code d[5:0] driven by the RTL modulator and residue
(rtl/frac_top.sv: mash111 + residue, compiled with Icarus and run in ngspice through XSPICE
d_cosim), the CDAC gain word at 16 (x1, the LMS preset; the LMS is not built yet), band and
vtune from the ring's curve at this corner, started near lock; 1 us.

Prints:
  lock_ppm                 absolute mean output frequency error over the last 0.5 us against
                           24.1 x 125 MHz (judged)
  ref_spur_dbc, vtune_ripple_mv, node_a_swing_mv, fb_offset_ps, fb_offset_pp_ps, vtune_final_v
                           the same run, reported (design review R7)
  cdac_off_*               a second, shorter run (0.45 us, side by side with the first) with the
                           CDAC held at its zero code (the modulator still steps the divider):
                           lock over its last 0.4 us, vtune ripple, node-A swing and fb - ref
                           spread, to set against the cancelling run (R7)
The RTL's outputs reach the loop through bench drivers (two kit inverters each), as do the
reference and the divider's reset. Either run failing the sample guard fails the bench.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import closedloop  # noqa: E402
from bench import main_guard  # noqa: E402


def main():
    closedloop.run(mode="frac")


if __name__ == "__main__":
    main_guard(main)
