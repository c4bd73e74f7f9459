"""Integer-mode transistor loop bench (`loop`): lock, reference spur and power at ratio 24.

Started by signoff at each corner (and with wire loads doubled). Steps:
1. The ring's curve at this corner, loaded as in the loop (benches/lib/ringcurve.py): all 32
   bands at vmid, then the chosen band at three points of the control window. The band and the
   predicted vtune follow the band search's rule (ringcurve.pick_band).
2. The whole transistor loop (build/netlist/sabspread.spice with every block of
   $SIGNOFF_NETLIST) at ratio 24 (p = 8, MASH off, CDAC at its zero code 32, gain word 16),
   started near lock: vtune and node A at the predicted vtune, the divider released so that
   its first edge is due at a reference edge. About 0.7 us.
3. Figures from the waveforms (benches/lib/measure.py):
   lock_ppm      absolute mean output frequency error over the last 0.5 us, from interpolated
                 crossings of outp - outn, against 24 x 125 MHz;
   ref_spur_dbc  larger sideband at +-125 MHz relative to the carrier, outp - outn, over the
                 last 40 reference periods;
   power_mw      mean power from vdd of every transistor block over the last 0.48 us (60
                 reference periods).
   Also printed, not judged: the band, predicted and final vtune, vtune ripple and node-A
   in-cycle swing over the last 40 periods, and the mean fb - ref edge offset.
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
