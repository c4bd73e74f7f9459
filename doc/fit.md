# Model parameters

The phase-domain model runs on parameters measured on the transistor blocks at the corner it is
run for. The `model` bench (benches/model_fit.py) calls the fit (benches/lib/fit.py), which runs
short ngspice decks through the corner header and block netlist that signoff supplies, writes
`params.json` into the run folder and hands it to the model. Every figure is computed in Python
from `wrdata` waveforms or `.noise` spectra, never from `.meas`, and any deck that fails, stops
early or gives a record that does not cover its window fails the bench.

## What each parameter is measured from

| parameter | deck | method |
|---|---|---|
| `vmid`, `v_quarter` | bias, idle pump and filter as in the preset_level bench, preset asserted | node A's DC level at preset_sel 0 and 1 (`.op`); `v_lo` and `v_hi` stay the window's 0.15 V and vdd - 0.20 V |
| `ring_vtune`, `ring_f` | ring with the loop's loads (benches/lib/ringcurve.py) | every band at 0.15 V, vmid and vdd - 0.20 V in one run, as the osc bench runs them (2.0 ns for band 0, longer for slower bands, frequency after 0.8 ns) |
| `ring_local` | the same deck | on the band of each model lock point, 15 mV either side of its vtune (below) |
| `icp_up`, `icp_dn` | cp_match deck, pump fed by the bias block | up and dn currents at vmid, leakage removed |
| `cp_gain_up`, `cp_gain_dn` | PFD driving the pump, bias block, node A held at the ratio-24 lock point | charge a comparison against fb - ref, one line for each sign (below) |
| `pfd_reset` | pfd_deadzone deck at -5, 0 and +5 ps | up and dn widths interpolated to fb - ref = 0, mean of the two; an output already high before the edges is left out |
| `cdac_lsb`, `cdac_zero`, `cdac_gain_lo`, `cdac_gain_hi`, `cdac_pulse` | CDAC through its ports, fed by the bias block, node A held at vmid | charge a reference cycle at codes 32, 0 and 63 with gain 16, and codes 0 and 63 at gains 0 and 63; pulse from the d = 63 current above half its plateau |
| `cdac_codes`, `cdac_table`, `cdac_table_word`, `cdac_table_level` | the same deck, node A held at the lock point of the jitter run (the band and vtune that `pick_band` gives for 24.1 x 125 MHz) | charge a reference cycle at codes 0, 1, 8, 16, 24, 31, 32, 33, 40, 48, 56 and 63, after one cycle at code 32, all at the gain word whose LSB carries 5/64 of a ring period of the measured pump charge (the LMS's target) |
| `sampler_offset`, `sampler_lag` | sampler and PFD on the loop's ref and fb wires | fb - ref swept by 3 ps, then by 0.25 ps around the flip, in one transient each; early is read 0.95 ns after ref rises. The mean difference of the measured and requested offsets of the first pass (the fb driver's delay against the deck's allowance) is `sampler_lag` |
| `div_delay`, `first_division` | divider chain and retimer (sel = 1) on an ideal 3.0 GHz tap, ratio 24 | tap rising edges from the release to the first fb edge, and that edge's delay after the last rising tap edge (half a period plus the retimer) |
| `fb_width` | the same run | median time fb stays above vdd/2 after each rising edge, over the pulses after the release |
| `bias_settle` | bias_start deck | en rise to 90 % of the final iref_cp and iref_dac |
| `r1`, `c1`, `c2`, `c3` | the `lf` subcircuit in the netlist | element values with rfac and cfac |
| `ring_l_dbc` | ring with the loop's loads, band and vtune for 3.0 GHz | impulse sensitivity from 24 kicks of 1 fC into ringp in one transient; `.noise` of the current into ringp with all six ring nodes held at 24 points of one period |
| `pump_in2` | pump and bias block, up and dn both on, node A at vmid | `.noise` of the output current |
| `cdac_in2` | DAC and bias block at code 32 and the gain word of `cdac_table`, node A at the ratio-24 lock point, the pulse latch held in its pulse state (l high, lb low) by sources on those nodes | `.noise` of the output current; the model weights it by the pulse's duty; `cdac_noise_vs_scaled` prints its median ratio to the earlier estimate (the pump's noise per ampere at the DAC's on-current) |

## Slope and pump gain at the lock points

The loop gain is the ring's slope at the lock point times the pump's charge per unit of phase
error, and neither is read well from the window's three points or from DC currents. The ring's
curve bends, so a chord across half the window misses the slope by up to half (design review
R19). The fit therefore runs the model on the parameters measured so far and takes the band and
vtune at which it locks in each of its rows: the cold starts at ratios 20, 24 and 26.4 and the
jitter run's ratio 24.1 (mean vtune over 256 cycles from lock). The ring is measured 15 mV either
side of each of those points on its band (`ring_local`), with the same deck and run length as
the window points. The model merges them into the band's curve and drops any window point inside
that span or within 5 mV of it, so the segment across a lock point is the measured local slope.
The model is run again on the merged curves, and a lock point closer than 2 mV to its span's end
gets a span of its own, for at most four rounds. A lock point within 5 mV of the window's end
has no room for a span and fails the fit. The step bench takes the same two points around the
transistor loop's predicted lock point.

The pump's gain is measured with the PFD driving it, as in the loop. Node A is held by a source
at the ratio-24 lock point's vtune, and the reference runs at 125 MHz so that the pump recovers
between comparisons as it does in the loop. Three comparisons at zero offset come first, because
the PFD can start with up set. Then follows one comparison each at fb - ref of 0, +-3, +-6,
+-12, +-24 and +-40 ps as requested from the sources. The fb driver's delay moves with the
corner (9 ps more at ss_hot), so the offsets used are the ones measured at the PFD's inputs.
Each comparison's charge is node A's current integrated from 1 ns before the reference edge to
4 ns after it, less the leakage of the nanosecond before. Then

    q = cp_q0 - cp_gain_up max(e, 0) - cp_gain_dn min(e, 0)

is fitted by least squares. The record is refused unless it has two offsets of each sign, the
charge falls as fb - ref rises, and the rms residual is within a tenth of the charge span.
`cp_gain_span` is the smaller of the largest offsets measured on the two sides.

The model takes all four (doc/model.md, Plant). Each pump output carries its pulsed gain for
`pfd_reset` + `cp_gain_span` after it turns on and its DC current after that, and the end of
a comparison adds the part of `cp_q0` that the gains over the reset overlap do not carry. The
linear loop takes the mean of the two gains where it took Icp, because the comparisons at lock
are short.

The first version carried the pulsed gains over the whole pulse. The two gains differ by 11-12 %
at tt and ss_hot while the DC currents match within 1 %, so the fractional residue's pulses of
several hundred ps read as a large up/dn mismatch. In the model bench at commit 7c64742 the LMS
ended at gain word 2 at ss_hot and the jitter rose to 3.68 ps at ss_hot and 3.17 ps at tt, with
2.8 and 3.0 ps of it from quantization (doc/failures.md).

## Ring phase noise

The kicks are spread over the period, five ring periods apart. For each kick the quiet rising
edges of ringp - ringn before it and three periods after it are fitted by two lines of one
slope, and the step between them, divided by the kick charge, is the time ISF h (s/C) at the
kick's phase. Fitting the slope locally matters because the ring's period still drifts by about
0.07 % over the 45 ns run (the coupling capacitors of the CML input and tap buffer settle
slowly), which over three periods would otherwise read as a delay larger than the ISF itself.

The noise current into ringp is taken with every ring node held by a source at its value at one
of 24 phases of a quiet period, so that each `.noise` run sees only the devices on ringp. With
a(phase, f) the square root of that spectrum, the node's effective ISF is h a. Its mean carries
the noise at the offset (flicker included) and its ripple carries the white noise folded down
from the harmonics, giving

    L(f) = 6 f0^2 / (2 f^2) (mean(h a(f))^2 + var(h a(f_white)))

with f_white the highest offset, 1 GHz. This is Hajimiri and Lee's result with the ISF in
seconds per coulomb. The factor 6 takes the six ring nodes as equal, which they are not quite:
ringp and ringn carry the CML input and s1p the tap buffer.

## Threshold mismatch

The calibration has to work with the pump, the CDAC and the sampler as they are drawn, so the
bench also measures them with threshold mismatch. Every transistor of `cp`, `cdac`, `bbpd` and
`bias` gets a threshold offset (`delvtrand`) drawn with a sigma of 35 mV over the square root of its
total fins (nfin times m), at the fixed seeds 1, 2 and 3 (`MISMATCH_SEEDS`). Each cell draws from
its own stream of the seed in the order of its lines, so a seed gives every device the same
offset at every corner. The other cells stay nominal. The pump and CDAC decks are fed by the
bias block, so a seed's bias error reaches the pump and DAC currents they measure; the bias
block's own output currents are printed for each seed from one operating point.

Each seed runs three of the fit's decks on the mismatched cells:

| parameter | deck | change from the fit |
|---|---|---|
| `icp_up`, `icp_dn` | cp_match deck, pump fed by the bias block | none |
| `cdac_zero`, `cdac_lsb` | CDAC deck at vmid | the first four cycles of its plan (code 32 twice, then 0 and 63, gain 16) |
| `sampler_offset` | sampler and PFD deck | one pass in 1 ps steps over +-6 ps around the fit's flip, aimed with `sampler_lag`; the fit's two passes only where the flip lies outside |

The seed's parameters are the fit's with these in place. The pump's pulsed gains are scaled
with its DC currents. The CDAC table is moved by the seed's change of the code-32 charge and of
the slope at gain 16, scaled to the table's gain word as the model scales the whole table. The
pulsed pump deck and the table deck are not run for the seeds, because either would take more
than the seeds' whole budget, so the pump's switch charge (`cp_q0`), the DAC's gain curve and
its curvature stay nominal. The seeds' measurements are written to `mismatch.json` beside
`params.json`. The model's use of them is in doc/model.md (Calibration under mismatch). Their
rows, and the calibration runs', are judged at wire load 1 only, so the bench with doubled
wire loads runs neither (benches/model_fit.py, `mismatch_wanted`).

## Cost

The bench prints the ngspice time of its fit (one thread, one core). The ring curves run as two
ngspice processes side by side, each with every second point (`RING_RUNS`), with the survey's
settings (`ringcurve.SURVEY`, doc/benches.md); the pulsed pump deck and the CDAC decks with the
PWL decks' settings (`bench.PWL_OPTIONS`, a 5 ps largest step). With them, `signoff sim` runs
of the `model` bench on a machine shared with other runs took 13.4 minutes of one core for the
fit at tt (the pump deck 30 s) and 22.6 at ff_cold, against 22.4 (239 s) and 34.3 in the
clean-clone run of commit b80ae02 (doc/failures.md, "A whole sign-off past CI's time, second
pass"). A ring point that stops with "timestep too small" is rerun at half its step.

The mismatch decks of the three seeds took 0.86 min of one core at tt and 0.88 min with the
wire loads doubled (53 and 55 s, commit 5039e84), and the seeds' calibration runs in the model
about a minute of Python. The lock-point slope and the pulsed pump gain add about 5 minutes of one core. In the model
bench at commit 7c64742 (tt and ss_hot, wire loads x1, a machine with a load average of 12 on
8 cores) the pump deck took 254 and 217 s and the ring points 70 s (8 points in two rounds)
and 31 s (6 points), and the whole fit 1340 and 1161 s. At commit d050514 on the same loaded
machine the tt fit took 1496 s, and both runs reached the bench's 25-minute time-out before
the model had finished.

## Limits of the method

- ngspice's devices are silent in transient, so every noise figure comes from `.noise` at
  operating points and the ISF, not from a noisy transient.
- `.noise` needs a DC operating point, and the CDAC conducts only during its pulse, so its
  pulse latch is held in the pulse state by two sources on its internal nodes; the deck refuses
  an operating point where the DAC is off (vbd within 0.15 V of vdd or nref under 0.15 V). The
  noise of the latch and timer themselves, which set the pulse's width, is not in it.
- KLU is not used in any fit deck because it breaks `.noise`.
