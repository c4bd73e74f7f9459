"""Integer-mode transistor loop bench (`loop`): lock, reference spur and power at ratio 24.

Started by signoff at each corner (and with wire loads doubled). Steps:
1. The ring's curve at this corner, loaded as in the loop (benches/lib/ringcurve.py): every
   fourth band at vmid, then the three nearest bands at three points of the control window.
   The band and the predicted vtune follow the band search's rule (ringcurve.pick_band).
2. The whole transistor loop (build/netlist/sabspread.spice with every block of
   $SIGNOFF_NETLIST) at ratio 24 (p = 8, MASH off, CDAC at its zero code 32, gain word 16),
   started near lock: vtune and node A at the predicted vtune (refined by two more points of
   the chosen band 15 mV either side), the divider released so that its first edge is due at
   a reference edge. 0.6 us.
3. Figures from the waveforms (benches/lib/measure.py):
   lock_ppm      absolute mean output frequency error over the last 0.5 us, from interpolated
                 crossings of outp - outn, against 24 x 125 MHz;
   ref_spur_dbc  larger sideband at +-125 MHz relative to the carrier, outp - outn, over the
                 last 40 reference periods;
   power_mw      mean power from vdd of every transistor block over the last 0.48 us (60
                 reference periods).
   Also printed, not judged: the band, predicted and final vtune, vtune ripple and node-A
   in-cycle swing over the last 40 periods, the mean fb - ref edge offset, and the driven
   reference's 10-90 % rise time and duty at the loop's input.
A run in which node A pumps while vtune does not follow it (the sample switch never closes)
fails the bench before any figure is printed (closedloop.sample_guard).
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import closedloop  # noqa: E402
from bench import main_guard  # noqa: E402


def main():
    closedloop.run(mode="integer")


if __name__ == "__main__":
    main_guard(main)
