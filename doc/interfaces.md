# sabspread block interfaces

The contract between blocks, benches and logic. Ports, polarity and budgets follow the plan
(architecture, "Blocks, ports and budgets"); this page fixes what the plan leaves open.

## Conventions for every block file (`blocks/NAME.sp`)

- One `.subckt NAME ports... vdd vss` a file; buses are written LSB first (`d0 d1 ... d5`).
- Devices are BSIM-CMG instances whose names start with `N` (`Nm1 d g s b nmos_lvt nfin=4`),
  models `nmos_lvt|rvt|slvt`, `pmos_lvt|rvt|slvt`; the gate length is fixed by the kit; a longer
  device is two in series. Every size carries a short comment saying why.
- Every ideal resistor is `{VALUE*rfac}`, every ideal capacitor `{VALUE*cfac}`.
- Wire load: every net inside the block (every internal node and every output the block drives)
  carries `Cw_<net> <net> vss {0.15f*cfac*wl}`. Nets between blocks get their stated wire load
  in the loop schematic, not in the block.
- No behavioural element (no B, E, G, F, H source, no XSPICE `A` device) in any block file.
  Stand-ins for the behavioural loop live in `benches/standins/` with the same ports.
- `.param vdd rfac cfac wl` and the model include come from the corner header; a block never
  includes models itself.

## Ports

| block | ports (subcircuit order) | notes |
|---|---|---|
| `pfd` | `ref fb en up upb dn dnb win vdd vss` | up = ref leads; `win` = up OR dn; en = 0 holds both cells in reset |
| `bbpd` | `ref fb early vdd vss` | early = 1 when fb leads ref |
| `cp` | `up upb dn dnb a vpre preset ibias vdd vss` | `up` SINKS from `a` (vtune falls, ring faster); `dn` SOURCES |
| `cdac` | `win d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5 a samp preset ibias vdd vss` | offset binary: d = 32 is zero charge; samp also high while preset is high |
| `lf` | `a samp vtune vdd vss` | samp = 1 closes node A onto the hold cap C3 |
| `vco` | `vtune b0 b1 b2 b3 b4 ringp ringn tap vdd vss` | higher code = slower; vtune up = slower |
| `div23_tspc` | `clk modin p rst modout out vdd vss` | first cell of the chain |
| `div23` | `clk modin p rst modout out vdd vss` | cells 2-4 |
| `retime` | `d clk sel q cap vdd vss` | sel = 0 samples on the rising tap edge, 1 on the falling; cap = 1 when the falling edge has the margin |
| `bias` | `en preset_sel iref_cp iref_dac vbn vpre vcm vdd vss` | current outputs SINK from the consumer; vpre is vmid at preset_sel = 0, the quarter point at 1 |
| `cml` | `ringp ringn vbn vcm outp outn vdd vss` | loaded in the loop by 5 fF gate + 10 fF wire a side |

Current reference: `iref_cp` and `iref_dac` are drains of NMOS mirror devices in `bias`; each
sinks the block's reference current (20 uA at tt) from the consumer's `ibias` pin, where the
consumer puts a diode-connected PMOS to vdd and mirrors from it.

`vmid` is the middle of the control window, (0.15 + vdd - 0.20)/2 = vdd/2 - 0.025 V, and the
quarter point is 0.15 + (vdd - 0.35)/4 = 0.0625 + vdd/4 V.

Polarity (R1), one table for blocks, model and RTL:

| event | PFD | pump on node A | vtune | ring |
|---|---|---|---|---|
| ref leads fb (ring slow) | `up` pulse | sinks Icp | falls | faster |
| fb leads ref (ring fast) | `dn` pulse | sources Icp | rises | slower |
| residue r > 0 (fb edge r VCO periods late) | extra `up` width | sinks r*Icp*Tvco extra | | |
| CDAC code d > 32 | | sources (d-32)*q_lsb*gain | cancels the above | |

`up` means "ask for a faster ring"; with the PMOS header that is a sinking pump.

## The loop (`sabspread`, drawn in xschem)

Ports of the loop subcircuit, in order:
`ref en pump_en preset preset_sel rst sel b0 b1 b2 b3 b4 p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 g0 g1 g2 g3
g4 g5 fb early cap outp outn vdd vss`

| instance | block | connections (block port = loop net) |
|---|---|---|
| xbias | bias | en=en preset_sel=preset_sel iref_cp=iref_cp iref_dac=iref_dac vbn=vbn vpre=vpre vcm=vcm |
| xpfd | pfd | ref=ref fb=fb en=pump_en up=up upb=upb dn=dn dnb=dnb win=win |
| xbb | bbpd | ref=ref fb=fb early=early |
| xcp | cp | up upb dn dnb a=a vpre=vpre preset=preset ibias=iref_cp |
| xdac | cdac | win=win d0..d5 g0..g5 a=a samp=samp preset=preset ibias=iref_dac |
| xlf | lf | a=a samp=samp vtune=vtune |
| xvco | vco | vtune=vtune b0..b4 ringp=ringp ringn=ringn tap=tap |
| xd1 | div23_tspc | clk=tap modin=mo2 p=p0 rst=rst modout=mo1 out=o1 |
| xd2 | div23 | clk=o1 modin=mo3 p=p1 rst=rst modout=mo2 out=o2 |
| xd3 | div23 | clk=o2 modin=mo4 p=p2 rst=rst modout=mo3 out=o3 |
| xd4 | div23 | clk=o3 modin=vdd p=p3 rst=rst modout=mo4 out=o4 |
| xrt | retime | d=mo1 clk=tap sel=sel q=fb cap=cap |
| xcml | cml | ringp=ringp ringn=ringn vbn=vbn vcm=vcm outp=outp outn=outn |

Ratio N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16..31). The chain's output is cell 1's `modout`,
one pulse a division cycle, retimed by the ring tap into `fb`.

Wire loads drawn in the loop (each a capacitor to vss of `{C*cfac*wl}`), from the stated
lengths at 0.2 fF/um:

| nets | length | C |
|---|---|---|
| ringp, ringn (ring to CML) | 10 um | 2 fF each |
| tap (ring tap to divider and retimer) | 10 um | 2 fF |
| fb (retimer to PFD and sampler) | 20 um | 4 fF |
| ref (reference input) | 50 um | 10 fF |
| a (pump output 30 um + CDAC to pump 20 um) | 50 um | 10 fF |
| vtune (control line) | 30 um | 6 fF |
| iref_cp, iref_dac, vbn, vpre, vcm (bias lines) | 50 um | 10 fF each |
| en, pump_en, preset, preset_sel, rst, sel, b0-4, p0-3, d0-5, g0-5, early, cap (logic bits) | 100 um | 20 fF each |
| up, upb, dn, dnb, win, samp, o1-o3, mo1-mo4 (abutting blocks; no stated length) | 5 um (estimate) | 1 fF each |

Serializer load on each of outp and outn: 5 fF of gate `{5f*cfac}` and 10 fF of wire
`{10f*cfac*wl}`.

## Timing between the logic and the blocks

- **Divider bits.** Each cell latches its p bit on the rise of its own modout: cell 1 at the
  chain's output edge t0, cells 2-4 about 1, 3 and 7 ring periods before it. A p word written
  just after the fb edge that follows t0(n) sets the division from t0(n+1) to t0(n+2): a
  one-cycle pipeline, so the residue code follows the fb edge two divider edges later
  (DIV_LAT = 2 in rtl/frac_top.sv as the frac bench compiles it). p may change from that fb
  edge until 8 ring periods before t0(n+1). That window was found in the divider's design
  runs and no bench of `make` or CI checks it yet.
- **Retimer edge.** The sequencer reads `cap` after the bias start and sets sel from it
  (doc/logic.md). sel = 1 (falling tap edge) keeps the chain's edge well away from the
  sampling edge at every corner and sel = 0 does not (retime_margin), and `cap` named the
  falling edge at every corner and band end. The loop benches hold sel = 1.
- **Divider reset.** rst = 1 holds the chain; the first fb edge comes about 16 ring periods
  after rst falls (the loop benches place the first reference edge there).
- **CDAC code.** The code must hold from win's rise until the DAC pulse ends (the pulse width
  is printed by cdac_charge at every corner); the residue changes it on the reference falling
  edge.
- **RTL reset.** mash111 and residue reset synchronously (fb and the reference falling edge);
  frac_top holds the divider bits and the code at their reset values from time zero until that
  reset has been clocked, and the whole logic (rtl/sabspread_logic.sv) does the same from its
  own reset.
