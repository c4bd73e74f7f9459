# Benches

Every bench is a plain ngspice deck written and read by a Python script in `benches/`. signoff
starts the command benches in the project's root with the corner's header (`SIGNOFF_HEADER`:
models, temperature, vdd, rfac, cfac and wl), the listed blocks (`SIGNOFF_NETLIST`) and a run
folder (`SIGNOFF_DIR`). A bench writes its decks into the run folder, runs ngspice there with
one thread, and computes its figures in Python from the waveforms that the deck writes with
`wrdata`. It prints each figure as `name = number` and exits non-zero when a simulation fails.
ngspice can abort and still exit 0, so the log is searched for errors and every expected output
file must exist (benches/lib/bench.py). An aborted or short transient is never a figure.

The shared code is in `benches/lib`:

| file | contents |
|---|---|
| bench.py | corner from signoff's environment, ngspice runner, figure output |
| measure.py | crossings, mean frequency, lock error, spur, ripple and power from waveforms |
| ringcurve.py | the ring's band curves f(band, vtune) |
| loopdeck.py | the closed transistor loop as a deck |
| closedloop.py | the `loop` and `frac` benches: band choice, both runs, their figures |
| settle.py | the settling run: the loop with behavioural ring and dividers |
| fit.py | the model's parameters from block measurements (doc/fit.md) |

## Ring curves

`ringcurve` measures the ring at a list of (band, vtune) points in one ngspice run. For each
point the `.control` section sets the band bits and vtune with `alter` and runs a short
transient from the operating point. The tap is held at 0 for the operating point, and every
node has 1 GOhm to ground, because the TSPC divider's operating point does not converge
otherwise at the cold corners. A 20 ps current pulse kicks the ring apart. The point's
frequency is the mean of the rising zero crossings of ringp - ringn after the start-up time.
The tap is checked over the same window: it must swing below 10 % and above 90 % of vdd, and
its rising crossings must give the same frequency within 0.5 %.

The ring carries the loop's own loads (doc/interfaces.md, "The loop"): the first divider cell
(p = 0), the retimer with its fb wire, the CML with 5 fF gate and 10 fF wire on each output,
the bias block with diode-connected stand-ins for the current consumers, and 2 fF of wire on
ringp, ringn and the tap. Before the blocks existed a load of stand-in capacitors was used, and
the option is kept (`load="caps"`). The duty bench takes `load="buffer"`, the loop's loads
without the divider and retimer on the tap.

By default band 0 runs 2.0 ns with a largest step of 2 ps and is measured from 0.8 ns. Slower
bands run proportionally longer. With the loop's loads, 7 ps steps (band 31, tt) and 4 ps steps
(band 31, ff_cold) stopped with "timestep too small" under ngspice's default charge tolerance,
so steps are capped at 3 ps, and a point that still stops is run again at half and a quarter of
its step. One check at tt (bands 0, 15 and 31 at both window ends) against a 0.5 ps step moved
the frequency by -53 to -624 ppm, and against a 6 ns run measured from 2.5 ns by +2 to +1599 ppm
(the fast bands' start-up), under 0.2 % in all. The loop benches' band picks keep these
settings.

The survey of every band (`ringcurve.SURVEY`: the osc bench's 64 points and the model fit's ring
curves and lock points) runs with a charge tolerance of 1e-17 C, so that the truncation-error
control sets the steps across the ring's and the divider's edges, and a 6 ps cap that then bounds
only the quiet part of a period; the run lengths and windows are the defaults. A 0.8 ns window
(1.6 ns runs) was tried and held only two tap edges of band 0 at the window's top at ss_hot.

## osc

Tuning range and band overlap. All 32 bands are measured at both ends of the control window
(vtune 0.15 V and vdd - 0.20 V) in one run, with the loop's loads. The bench prints:

| figure | definition |
|---|---|
| fmin_ghz | lowest frequency in the window (slowest band at vdd - 0.20 V) |
| fmax_ghz | highest frequency in the window (fastest band at 0.15 V) |
| overlap_pct | for each pair of bands adjacent in frequency, 100 x (top of the slower band - bottom of the faster band) / the wider of the two spans; 31 lines |
| ring_drift_ppm | magnitude of ring_drift_signed_ppm (row ring_drift, at most 20 ppm) |
| ring_drift_signed_ppm | frequency in the last 20 ns of one 100 ns run against its frequency 12-24 ns after start, in ppm (negative: the ring slows) |
| ring_points_error_ppm | the same run's last 20 ns against the window in which the points are taken |
| ring_drift_band, ring_drift_vtune_v | band and vtune of that run |

The drift run starts the ring as the points do, at the band and vtune that the band search
would choose for 3.0 GHz from the 64 points. Its early window is the one in which the loop
bench takes its local ring points. The run is refused when its record does not cover a window
or loses the carrier. In the `signoff sim` runs of commit 5bf63ec it took 58-120 s a corner
against 203-377 s for the points.

Each point runs only 2 ns (band 0, longer for the slower bands by `time_scale`) and is
measured from 0.8 ns, while the ring is still starting, so its error is printed as
ring_points_error_ppm. In the same runs it was -1.9 ppm (ff_cold) to -42.8 ppm (ss_hot with
wire loads x2), small against the margins of the tuning rows.

The band table goes to `osc_bands.txt` in the run folder.

## duty

The duty row judges the CML output under threshold mismatch, with the ring and the buffer
free-running and nothing else on the ring. The deck holds the ring, the CML buffer and the bias
block that feeds the buffer's tail and common mode, with these loads:

- 2 fF of wire on ringp and ringn (10 um to the CML) and on the tap, whose divider and retimer
  are left off,
- 5 fF of gate and 10 fF of wire on each CML output (the serializer),
- the bias lines, vtune and the band bits with the wires of the ring-curve deck.

Every wire load is scaled by cfac and wl. The bench first finds the band and vtune for 2.5, 3.0
and 3.3 GHz on the corner's own ring with this load. The ring-curve deck measures bands 0, 8
and 16 at vmid, and the band whose period, interpolated linearly in the code, is nearest each
target is chosen. The chosen bands then run at both ends and the middle of the control window,
and vtune is read from that curve as in the band search (`ringcurve.pick_band`). A target that
would need vtune outside the window fails the bench.

Each transistor of the ring and the buffer (60 in vco, 3 in cml) gets a `delvtrand` drawn from a
normal distribution of sigma 35 mV / sqrt(total fins). Sample k is drawn by a numpy Generator
seeded with 700 + k (k = 1 to 30), over the devices sorted by instance name, so that every
corner sees the same 30 draws. The bias block stays nominal. One ngspice run holds all 93 points
(the nominal sample and the 30 draws at each frequency), set by `alter` between transients.
Each point starts from its own operating point with the ring's 20 ps kick, runs with a largest
step of 5 ps, and is measured over the whole periods of outp - outn between 1.2 ns and 4.2
periods later. A point that stops on the time step is run again at half and a quarter of the
step. The measurement refuses a record that ends early, a NaN, a crossing rate more than 5 %
off the target, and an output whose difference does not reach 0.1 V on both sides of zero.

| figure | definition |
|---|---|
| duty_pct | duty cycle of outp - outn in percent, once for each mismatch sample and frequency (90 lines) |

The nominal sample is printed apart, as `duty_nominal_pct_3.0ghz` and the like, and every point
goes to `duty_samples.txt` in the run folder with its measured frequency and the least peak of
outp - outn.

`make duty-step` runs the same points for the nominal sample and the first two seeds at every
frequency again for 12 ns at 1 ps steps, measured over the last periods, and prints the largest
difference of the duty (`short_run_error_pct`, from `benches/duty_step.toml`). At tt (commit
9744b8f) the bench's runs read 0.10 to 0.13 % above the long ones at all nine points, and the
long runs of the nominal sample gave 50.00 %. The buffer's 0.8 ns input coupling has not
settled by 1.2 ns, so every figure of the bench is that much high. We keep the short start,
because one at three time constants would make every run half as long again.

The bench needs three ngspice runs a corner (the three bands, the nine vtune points and the 93
duty points). Their CPU time was 124 to 195 s of one core per corner configuration, on a
machine loaded with other runs, so the ten configurations of the whole run add about 25
core-minutes. A few samples meet a singular matrix at the operating point, at the bias block's
preset switch, whose output no block loads in this deck. gmin stepping gets past it, and the
bench accepts such a start and nothing else.

The table gives the least and most of the 90 figures of each configuration, from `signoff sim
signoff/sabspread.toml duty --corner CORNER` on 2026-12-21 between 22:28 and 22:48 UTC. The
nominal sample's three duties lie within 0.03 % of each other in every configuration.

| corner | wire loads | bands at 2.5 / 3.0 / 3.3 GHz | nominal (%) | least (%) | most (%) | ngspice CPU (s) | commit |
|---|---|---|---|---|---|---|---|
| tt | x1 | 14 / 10 / 8 | 50.10-50.12 | 49.440 | 50.609 | 132 | cbe2d31 |
| tt | x2 | 13 / 10 / 8 | 50.10-50.12 | 49.426 | 50.606 | 126 | cbe2d31 |
| ss_hot | x1 | 4 / 2 / 1 | 50.13-50.15 | 49.449 | 50.743 | 147 | c7c28e4 |
| ss_hot | x2 | 4 / 2 / 1 | 50.13-50.15 | 49.431 | 50.751 | 145 | c7c28e4 |
| ss_cold | x1 | 6 / 4 / 2 | 50.10-50.12 | 49.437 | 50.589 | 185 | cbe2d31 |
| ss_cold | x2 | 6 / 3 / 2 | 50.10-50.12 | 49.430 | 50.614 | 195 | cbe2d31 |
| ff_cold | x1 | 31 / 25 / 22 | 50.04-50.05 | 49.375 | 50.475 | 174 | 9744b8f |
| ff_cold | x2 | 31 / 25 / 21 | 50.04-50.05 | 49.380 | 50.479 | 131 | 9744b8f |
| ff_hot | x1 | 26 / 20 / 18 | 50.08-50.09 | 49.376 | 50.599 | 137 | cbe2d31 |
| ff_hot | x2 | 26 / 20 / 17 | 50.08-50.09 | 49.359 | 50.598 | 124 | cbe2d31 |

Every figure met the row's 47-53 %. A sample's duty moves by at most 0.06 % between the three
frequencies, far less than the spread between samples, so the offsets that set it do not depend
on the band or vtune. The ff_cold pair ran one at a time (`-j 1`), the others two at a time.

## The closed loop (loop, frac): the two-run form

The speed bench (`make speed`) projects 38.5 minutes of one core for a 0.7 us run of the whole
transistor loop at tt on this machine, and the 0.6 us runs took 46 (tt) to 91 minutes (ff_cold)
in the whole run of commit 65392b8, so the ten loop runs and the two
fractional runs do not fit the whole sign-off's time. The specification lets two runs stand in
where a closed-loop run would take over 30 minutes a corner, and both benches use that form.
Both runs start from the same band and vtune and run side by side, one ngspice process each.

**Band and start.** Both benches choose the band as the band search does. A coarse pass
measures every fourth band at vmid, and the three bands nearest the target are then measured at
both ends and the middle of the window. The band closest to the target at vmid is taken, and
vtune is predicted from its curve and refined from two more points 15 mV either side of the
first estimate, 24 ns each and measured from 12 ns (each point that stops on a time step is
run again alone at half the step). Both runs start at the vtune where the settling run's
quadratic (below) meets the target, not on the line through the two points, which bows a few
hundred ppm away from the curve at tt.

**The settling run** (benches/lib/settle.py) is the loop netlist as xschem drew it with the
ring, the CML buffer, the divider chain and the retimer replaced by one behavioural block; the
PFD, sampler, pump, CDAC, filter switch and bias are the transistor blocks. The block's
frequency is a quadratic in vtune through the ring's measured points at the corner: the slope
of the two points 15 mV either side of the lock point and the curvature of the band's three
points over the window. It integrates a divided phase (a quadrature pair at f(vtune) / nmod)
and gives fb a 20 ps edge when that phase passes zero, high for one ring period as the
retimer's pulse is; the output's phase is nmod times the divided phase. In integer mode nmod is
24; in fractional mode it is 16 + p, with p latched from the divider pins at each fb edge by
XSPICE flip-flops, as the chain latches the modulator's word one division late. vtune and node
A start at the predicted vtune and the PFD is held in reset (pump_en low) until a quarter
period before the first reference edge. In integer mode fb's first edge comes 100 ps before
that edge as the PFD sees it, the phase error the run settles (the reference 100 ps late, as in
the transistor run). The reference reaches the PFD through its driver, so the first ns of the
same deck is run first with fb's edge placed on the reference source's, and the offset of the
two edges at the PFD (`start_offset_ps`) is taken out of fb's start. In fractional mode the divider counts the RTL's reset word (24) for six divisions while
the ring runs at 24.1, so fb starts late by the phase those divisions lose, the pump is held
off until the sixth, and fb meets the reference there; the modulator's first divisions then
move fb by hundreds of ps. The run is 1.2 us (frac 0.7 us); the judged window is the last
0.5 us, and in integer mode it must start after fb - ref has settled from the step
(`settle_margin_ns`, row `settle_before_window`). The integer run first takes an 8 ps largest
step with a charge tolerance of 1e-16 C and trtol = 1 (`settle.FAST_STEP`, `FAST_TOLERANCE`),
under which the truncation-error control holds the step small across the PFD's, the pump's and
the reference driver's edges; a run that stops falls back to 4 ps (3 ps at ff_cold) with the
former tolerance, as in the transistor loop, and then to 2 ps. The fractional runs start at
4 ps.

**The transistor run** is the whole transistor loop (benches/lib/loopdeck.py) from the same band
and vtune, with the ring kicked apart at the start and the divider's reset released at 2 ns.
It runs where a row reads it: at every corner with wire load 1, and in the integer loop at tt
with wire load 2 (`tr_agreement_wl2`, `power_wl2`). The other doubled-wire runs, and frac's run
with wire load 2, feed only rows of the settling run, and run it alone (so does frac's CDAC-off
companion, which runs at wire load 1 only).
The loop deck drives the logic's ports the way the RTL would after the band search: the band,
the divider bits for the ratio, the CDAC code and gain word 16 (x1), and sel = 1. Every logic
input reaches the loop through a driver of the bench on its own supply (vdrv), so the loop's
power is read from vdd alone. The reference and every bit that switches pass two kit
inverters (`bench_drv`); the static bits come through 5 kOhm from their level, about the
on-resistance of a 2-fin kit inverter. Its largest step is 4 ps (3 ps at ff_hot, a charge
tolerance of 1e-17 C at ff_cold).

In integer mode the ring and the dividers first run free for about 160 ns with the PFD held in
reset (pump_en low), long enough for the ring to settle from its start, which it does over
tens of ns (design review R25). Half a reference period before the next fb edge the PFD is
enabled and a latch in the deck is armed. fb's next edge sets the latch, and the reference's
first edge follows at the PFD 100 ps later: the deck's reference is a square whose phase is
taken from a clock node that the latch stops, less the driver's delay into the loop's
reference input, which a short deck of the driver, its wire and the PFD and sampler inputs
measures at the corner (`ref_driver_ps`). The step therefore rests on fb's own edge, not on a
prediction of the free-running ring. Ten reference cycles follow the release.

The free-running fb edges of the last 96 ns before the release are fitted against their index
with a frequency that moves linearly in time. The fit's miss at the release edge, which the
pump has not yet touched, is printed as a check of the fit. Extrapolated over the ten cycles,
the fit is the ring's own drift, less the part that follows vtune's sag on the hold capacitor
while the PFD is held (in the loop vtune is sampled from node A every cycle, so the sag does
not go on). The correction is taken net of that drift. The loop also answers the phase the
drift adds: each cycle's increment is a small step of the phase error, answered by the
settling run's own step response scaled to it (`drift_answer_ps`, `drift_answer_mv`), and that
answer is added to the settling run's correction and vtune move before the two runs are
compared. The correction and vtune's move must agree within 30 % (row `tr_agreement`, and its
doubled-wire twin at tt, `tr_agreement_wl2`), fb - ref
at the release must be 100 +- 10 ps late (row `tr_start`), and the sign is read only from a net
correction above 1 ps and a vtune move above 0.05 mV. In fractional mode the transistor run still starts with the
reference placed from a tt constant and judges the sign alone (`signoff/pending`,
`frac_tr_agreement`).

The reference in both runs is a smooth square with 20 ps edges (tanh of a sine), not a PULSE
source, whose corners as breakpoints stopped runs on a time step.

`loop` runs ratio 24 (p = 8, CDAC at code 32). It prints:

| figure | run | definition |
|---|---|---|
| lock_ppm | settling | absolute mean output frequency error over the last 0.5 us against 24 x 125 MHz, from the interpolated crossings of the output's phase (judged) |
| ref_spur_dbc | settling | larger sideband at +-125 MHz against the carrier of cos(2 pi x output phase) on a 2 ps grid, last 40 reference periods (judged), and the method's floor on the same record |
| vtune_ripple_mv, node_a_swing_mv, vtune_final_v | settling | vtune ripple, node A's in-cycle swing and mean vtune over the last 40 periods |
| fb_offset_ps, fb_offset_pp_ps, lock_drift_ps | settling | mean fb - ref offset over the window, its spread, and its drift (a line through the offsets) |
| phase_settle_ns | settling | time from the first reference edge until fb - ref stays within 5 ps of its final value, the asymptote of its last 0.5 us (integer mode, below) |
| start_offset_ps | settling | fb - ref at the PFD in the first ns of the deck started with fb on the reference source's edge; fb's start is moved by it |
| settle_margin_ns | settling | start of the judged window less the end of phase_settle_ns (row settle_before_window) |
| step_peak_err_pct, step_settle_err_pct | settling and model | the step rows: 100 x abs(model - run) / run for the peak and the settling time (below) |
| step_ps, step_peak_ps, step_peak_model_ps, step_settle_ns, step_settle_model_ns | settling and model | the run's step (final offset less the first edge's), and each side's peak and settling |
| step_final_fit_error_ps | model | the final-value fit on the model's own record against its value before the step (the bench stops above 0.1 ps) |
| step_first_cycle_ps, step_first_cycle_model_ps | settling and model | the correction of the first cycle after the step, where the filter's proportional path acts alone |
| ref_edge_ps, ref_duty_pct | settling | 10-90 % rise time and duty of the driven reference at the loop's input |
| tr_count_errors | transistor | reference cycles without exactly one fb edge, plus divisions whose outp - outn cycles differ from the modulus (judged, row tr_count) |
| tr_offset_first_ps, tr_offset_last_ps, tr_correction_ps, tr_vtune_move_mv | transistor | fb - ref offset at the first and tenth reference edge (the first judged, row tr_start), its change, and vtune's move |
| ref_driver_ps | driver deck | the reference driver's delay into the loop's reference input |
| tr_free_ppm, tr_free_drift_ppm, tr_free_fit_ps | transistor | the free-running ring at the release against the target, its change over the fitted 96 ns, and the fit's miss at the release edge |
| tr_vtune_sag_mv_per_us, tr_sag_ps | transistor | vtune's slope on the hold capacitor over the fitted window, and the share of fb - ref it would add over the ten cycles |
| tr_drift_ps, tr_net_correction_ps | transistor | the free run's fit less the sag's share, extrapolated over the ten cycles, and the correction net of it |
| settle_correction_ps, settle_vtune_move_mv | settling | the correction and vtune's move over the settling run's first ten reference edges |
| drift_answer_ps, drift_answer_mv | settling | the loop's answer to the transistor ring's drift over the same cycles, from the settling run's step response |
| tr_correction_err_pct, tr_vtune_err_pct, tr_agreement_pct | both | 100 x (transistor / (settling + answer) - 1) for each, and the larger magnitude (judged, row tr_agreement) |
| tr_wrong_sign | transistor | 1 unless the net correction exceeds 1 ps (fb falls back to the late reference) and vtune moves by more than 0.05 mV to slow the ring (judged, row tr_sign) |
| power_mw | transistor | mean power from vdd of every block from the second to the tenth reference edge (judged at tt) |
| band, vtune_pred_v, kvco_mhz_per_v, kvco_local_mhz_per_v | both | the band, the predicted start, the band's chord and local slopes |

**The step** (benches/lib/stepmodel.py). At tt, ss_hot and ff_cold, and at tt with wire loads
x2, the integer settling run's start is the step of rows step_peak and step_settle. e[n] is fb -
ref of each reference edge from the first, each paired with the nearest fb edge. The loop is
type II, so it returns to its static offset, and the final value stands in for the value
before the step. The loop returns on a slow R1 C1 tail that still moves e by a few ps over the
judged 0.5 us (`lock_drift_ps`), so the final value is the asymptote of a + b exp(-n / tau)
fitted to that window, and the last 20 cycles must lie within 2.5 ps. The peak is the
largest abs(e[n] - e_final) from the second edge on, the settling time runs from the first edge
until abs(e[n] - e_final) stays under 5 ps, and the record must then hold it half as long
again.
Beside the settling run the bench fits the model's time-domain parameters at the corner: the
ring from the bench's own points on the run's band (the ones its behavioural ring is fitted to)
and the power-up band 16, the pump's charge gains from short pulses with node A at the lock
point, and the PFD, CDAC, sampler and divider from the fit's decks (doc/fit.md); noise is left
out. The model (`phase_step`) locks on the run's band and moves its reference by the run's own
step, e_final - e[0], so the reference driver's delay and the loop's static offset count as the
run has them. The model's final value is its value before the step, and the same asymptote
fitted to the model's record over the run's cycles from its step must come within 0.1 ps of it
(`step_final_fit_error_ps`), or the bench stops. A record with
a missing fb edge or a pair more than a quarter period apart, a step outside 50-200 ps, a tail
still moving or a record that ends before it settles is refused.

`frac` runs ratio 24.1 with the RTL modulator and residue (rtl/frac_top.sv) compiled by Icarus
and run in ngspice through XSPICE d_cosim in both runs; the RTL drives p[3:0] and the CDAC code
d[5:0] through bench drivers. It prints the same figures; its lock_ppm is judged against
24.1 x 125 MHz, and in the transistor run each division's count is 16 + p as the chain latched
it, and the offsets are taken less the part that the counts move. For design review R7 a third
run beside them, 0.4 us, holds the CDAC at code 32 while the modulator still steps the divider,
and prints `cdac_off_lock_ppm`, `cdac_off_vtune_ripple_mv`, `cdac_off_node_a_swing_mv` and
`cdac_off_fb_offset_pp_ps` over its last 0.3 us, to set against the cancelling run.

A run in which node A pumps while vtune does not follow fails the bench before any figure is
printed (the sample guard, on the settling run). While the sample switch is closed node A and
vtune share charge until they are equal, so in a working loop they meet in every cycle to within
the switch's residue. The guard takes the least distance between the two in each reference
cycle and fails on the median over the window when it exceeds both 3 mV and a third of node A's
median in-cycle swing.

`speed` (`make speed`) runs the loop deck at ratio 24 for 100 ns from the same start and times
it. It prints the wall time, the time points, the time a point, the transistor count and the
projected times of the loop and frac runs, from which their `minutes` in
signoff/sabspread.toml are set. It is a planning figure measured on whatever else the machine
runs at the time.

## The whole transistor loop (make loop-transistor)

`make loop-transistor` runs `benches/loop_transistor.py` through signoff at the five corners,
five runs side by side (Makefile.looptr, benches/loop_transistor.toml), and writes
doc/loop_transistor.md, which doc/results.md carries as its last section. Every block is
transistors, the ring, CML buffer, dividers and retimer included. The deck is the ten-cycle
run's, with the same release: the loop starts from the preset codes (the band of the band
search rule, division 24, CDAC code 32, gain word x1) with node A and vtune at the lock point
predicted from the ring's local points, the ring and dividers run free for 24 ns with the pump
held off, and the reference is released on fb's own edge, 100 ps late at the PFD. The run goes
on for 1.8 us after the release. The step's settling is read as in the step rows (within 5 ps
of the final value, held for at least half as long again), and lock, the reference spur from
the CML output, fb - ref and its drift, vtune's ripple and power over the last 0.5 us. Every
division after the release must count 24 output periods. A run that stops, or whose step has
not settled before the end, is written to the record as a failure with its other figures.
These figures are not rows: the closed-loop rows come from the two-run form.

The largest step is 4 ps (3 ps at ff_hot, 2 ps at ff_cold, where the 3 ps run stopped on a
time step at fb after 503 ns). A 1.8 us run took about 40 minutes of one core at tt, ss_hot
and ss_cold with five runs side by side, and longer at ff_cold.

## polarity

Design review R1. The PFD, pump, CDAC at code 32, loop filter, bias and ring run in transistors
with the loop opened at the divider. An ideal reference leads an ideal feedback clock by 100 ps
at 125 MHz for ten reference cycles, from vtune at the middle of the window. By the polarity
table the pump then sinks from node A, vtune falls and the ring runs faster.

| figure | definition |
|---|---|
| ring_df_mhz | ring frequency over the last 3 ns minus that over the first 3 ns (positive is right) |
| vtune_dv_mv | vtune at the end minus at the start (negative is right) |

## samp_timing

Design review R11. The PFD, pump, CDAC, loop filter and bias run open loop. An ideal reference
at 125 MHz and an ideal feedback pulse step through fb - ref of 0, 20 ps, 1 ns and 3 ns on both
sides, one reference cycle each, in an order that a slipping loop could follow. The CDAC holds
code 63, so its pulse shows as current at its own pin. The deck runs once with nominal devices
and once for each mismatch seed, with a threshold offset of 35 mV / sqrt(nfin) on every device.

| figure | definition |
|---|---|
| samp_high_ns | least time that samp stays above 0.9 vdd in one stretch, any cycle of any run |
| overlap_ps | most time in a cycle that samp is above 0.1 vdd while win is above vdd/2 or the CDAC current is above half its pulse level |
| dac_after_win_ns | least time that the CDAC pulse outlasts win in the 0 and 20 ps cycles |
| dac_pulse_ns | shortest CDAC pulse in any cycle |

A plain line, `share_left_pct`, gives the largest a - vtune difference left when samp falls, in
percent of the difference when it rose, over the samples that start at least 10 mV apart. Below
that the switch's own charge, a few tenths of a mV, dominates.

Every edge of the deck is a PWL source's, so the three runs (side by side) take the PWL decks'
settings (`bench.PWL_OPTIONS`, `bench.PWL_MAXSTEP`: a charge tolerance of 1e-17 C and a 5 ps
largest step); a run that stalls is run again at 2 ps with ngspice's default tolerance, then at
1 and 0.5 ps. The pump-gain and CDAC decks of the model fit and cdac_charge's decks take the
same settings, with their former steps as the rerun.

## cdac_charge

The CDAC alone, with node A held by an ideal source at 0.15 V, vmid and vdd - 0.20 V. The charge
that the DAC puts into node A in each reference cycle is the integral of that source's current
over the cycle. win is a 125 MHz pulse (the PFD's first edge), ibias an ideal 20 uA sink, and d
and g ideal levels that change 4 ns after each win rise, where the residue logic changes them.

At each node-A voltage the bench prints the charge at codes 0, 1, 16, 31, 32, 33, 48, 62 and 63
(g = 16), the charge per LSB from the end points, the worst deviation from that line, the charge
at code 32 and the gain at g = 0 and 63 against g = 16. It then prints the DAC pulse width
(from the current at code 63), samp's rise, fall and width after win rises, and checks that a
3 ns win does not retrigger, that preset holds samp high, and how much charge reaches node A
after samp has fallen (the loop sees it a cycle late). The judged figures are `zero_lsb` (the
largest charge at code 32 over the three voltages, in LSB at that voltage), `inl_lsb`,
`carry_dnl_lsb` (the largest step error from 31 to 32 and 32 to 33, where every branch of the
binary DAC switches, in LSB at that voltage), `q_lsb_fc` (vmid), `dac_pulse_ns` and
`samp_width_ns`. A charge per code that is not finite or does not rise from code 0 to 63 stops
the bench.
Outside signoff the header and netlist are given with --header and --netlist (or $HEADER and
$NETLIST).

## Co-simulation smoke test

`benches/cosim_smoke.py` runs the fractional path's RTL (rtl/frac_top.sv) inside ngspice through
d_cosim, with Icarus (`simulation="ivlng"`) or Verilator (through ngspice's vlnggen):

```
python3 benches/cosim_smoke.py [--engine icarus|verilator] [--tstop NS] [WORKDIR]
```

fb and ref are ideal 125 MHz pulses, fb 300 ps after ref, and rst is high for 30 ns. From the
waveform, decoded at every fb and ref edge, it checks that every p word after reset equals the
Python MASH at ratio 24.1 and spans at least 4 values of 5 to 12, that every reference-cycle d
word equals the model's code of that fb edge (DIV_LAT = 1) and moves both above and below 32,
and that the run reached its end without an error. It prints `cosim_failures`.

The loop deck instantiates the same subcircuit (`frac_subckt()`, printed by
`cosim_smoke.py --subckt VVP`) as `xfrac fb ref rst p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 frac_cosim`
on the loop's nets. Note the following when using it:

- ngspice resolves the vvp path from its working folder.
- rst must be held high over at least one fb edge and one reference falling edge, because the
  reference-domain code is X until then (bridged as vdd/2).
- Only one Icarus d_cosim instance can run in one ngspice run.
- Verilator needs an adaptor with one input vector {fb, ref, rst} and one output vector {p, d},
  because vlnggen reorders ports (rtl/Makefile target `cosim_vl`).

Measured with this script (one thread, 5 ps steps, ideal clocks), 200 ns took 3.1-3.8 s with
Icarus and 1.6 s with Verilator, and 2 us took 27.0 s and 13.0 s for 409173 time points (about
66 and 32 us a point with the analog solve). Against the transistor loop's cost a point this is
a small addition.

## Behavioural loop

`benches/loop_behav.py` (`make behav`) runs the loop with the stand-ins of `benches/standins` at
tt, at most two ngspice runs at once. Its options are --netlist (default
build/netlist/sabspread.spice), --out (build/loop_behav) and --cases (preset,slow,fast). The
cases are:

| case | start |
|---|---|
| preset | node A and vtune preset to vmid until 30 ns (ring 3.015 GHz, 0.5 % fast), then lock |
| slow | no preset, C1, node A and vtune 50 mV above the locked vtune (ring about 2.5 % slow) |
| fast | the same, 50 mV below (ring about 2.5 % fast) |

A case locks when the output frequency over the last 0.5 us is within 100 ppm of 3.000 GHz. A
pull-in case also needs its free-running frequency (2-22 ns, before the first PFD cycle) on its
stated side of 3.0 GHz by at least 1 %. Each case counts the ring cycles between fb edges (24
in every cycle, or the run fails) and the longest up-and-dn overlap (about 53 ps with the
stand-in's 50 ps reset delay).

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project; the row
named beside it must fail there while it passes on the design.

| fault | slip | caught by |
|---|---|---|
| cp_polarity_swap | the pump's up and dn inputs swapped | r1_polarity (polarity, tt) |
| cdac_bit_swap | CDAC code bits d4 and d5 wired to each other's branch | cdac_carry_dnl (cdac_charge, every corner) |
| race_by_sampler | the band search decides each comparison from the sampler instead of the count | logic |
| lms_sign | the LMS update takes the opposite sign | logic |
| sdc_crossing_in_ns | the div to ref bound of the flow's SDC written in ns where the asap7 SDC is in ps | flow_setup (flow) |
| vtune_decoupling | a 1 nF capacitor from vtune to ground inside the ring block, as a supply decoupling capacitor on the wrong net would be | r1_polarity (polarity, tt) |

The vtune fault cuts the loop gain a thousand-fold where the transistor ring hangs on the
filter: the ring's points are measured with vtune driven, and the settling run's ring is
behavioural, so neither sees the capacitor. The open-loop polarity run does (the filter
charges the capacitor and the ring moves about a thousand times less), and so does the loop
bench's transistor run, whose correction and vtune move fall far short of the settling run's
(`tr_agreement`). The whole sign-off plants it against `r1_polarity`, a few minutes at tt; the
`tr_agreement_wl2` loop run at tt took 20 to 25 minutes and was the longest part of the faults'
phase, which runs after every spec check with one worker a fault.

The CDAC fault also reaches the model, which fits its charge table from the same CDAC deck at
nine codes. `make fault-model` runs the model bench at tt on a copy with the fault. In its runs
at commits 937b53a, 5d22483 and 1a159aa the bench stopped inside the fit: with the swapped bits
the model's cold start at ratio 24 no longer comes within 100 ppm of its target by the end of
its record, the settling measurement refuses that record, and no model row has a figure at tt.
The fault is not aimed at the model bench in the whole run, because a fault reruns its row at
every corner and the model bench takes 20-41 minutes a corner.

## Reports and plots

| script | output |
|---|---|
| results.py | every judged row and every printed figure of the runs under a signoff output folder, each with its run; `make` writes build/results.md, and doc/results.md keeps the whole sign-off run's record |
| summary.py | the README's table: the value nearest the limit of every row at every corner (wire loads x2 in brackets) and the worst corner at x1 and x2; a folder without spec/values.csv is read from its benches' logs |
| runtimes.py | minutes of every bench run of one signoff run, from the run folders' file times (command.log.cmd to the last file written) |
| margins.py | doc/margins.md: the margin of every binding row at wire loads x1 and x2 at each corner, and how it moved, from one whole run (`make record`) |
| datasheet.py | doc/datasheet.md, its three plots (doc/plots/datasheet_*.png) and doc/plots/lock.png (through plot_lock.py) from one whole run (`make datasheet`, also run by `make record`): ports and registers read from the RTL and the schematic, every row at every corner with its margins at x1 and x2, the failed and pending rows, and the jitter budget by source against the design plan's shares. It reruns the model's noise and spread runs from the run's params.json at the worst corners, about half a minute, and stops when they do not give the run's printed figures. A run folder without a bench's log, or a log that ran through without its figure, stops it |
| blocks_report.py | doc/blocks_measured.md from `make blocks` |
| crossings_report.py | doc/crossings.md from `make crossings`: osc, cdac_charge and the block benches at the corners of benches/crossings.toml, with the rows signoff judged there |
| plot_lock.py | doc/plots/lock.png from the loop and frac benches' per-cycle records (fb - ref and vtune at each reference edge) |
| plot_tuning.py | doc/plots/tuning_tt.png: the 32 band curves at tt with the ring's loop loads, and Kvco at 3.0 GHz (the band the search picks, at the predicted vtune +-25 mV) |
