# The real-number model

model/ulltia.sv is a discrete-time, real-number model of the TIA from photocurrent to OUT, one set
of parameters per range, clocked by its bench. model/model.tcl fits the parameters at a corner from
two block decks; model/bench.tcl (the model bench of signoff/ulltia.toml) runs the decks, the fit,
the model in Icarus and the whole TIA, and prints the rows hg_model_bw and wr_model_bw. `make
model-eye` (model/eye.tcl) records the model's PRBS15 eyes in [model_eyes.md](model_eyes.md).

## Transfer function

Per range, with iph the photocurrent and IMEAN = 20 uA its mean:

    OUT(s) = VOUT + ZT0 e^(-s TD) s / (s + wl) w0^2 / (s^2 + s w0/Q + w0^2) (iph(s) - IMEAN)

| Parameter | Unit | What it stands for |
|---|---|---|
| ZT0 | ohm | transimpedance in the band, signed (negative: OUT falls as iph rises) |
| F0 = w0 / 2 pi, Q | Hz, - | the pole pair: Q < 0.5 a real pair, above it a complex one |
| FHP = wl / 2 pi | Hz | the low corner: the output coupling and Mf's gate filter as one first-order high-pass |
| TD | s | the delay: the phase of the poles beyond the pair's two |
| VOUT | V | OUT's DC level at IMEAN |

The module takes HG_* and WR_* of each, IMEAN and DT (the clock's period); RANGE (range_sel)
chooses the set. Every parameter but IMEAN and DT has a default that stops the run at time zero
(TD's is -1: zero is a valid delay).

## Discrete time

Each section is the bilinear transform of its s-domain form, prewarped at its own corner so that
the corner is exact: s -> (w / k) (1 - z^-1) / (1 + z^-1), k = tan(w DT / 2).

| Section | s-domain | Difference equation (n: this clock) |
|---|---|---|
| high-pass, kl = tan(wl DT / 2) | s / (s + wl) | x[n] = ((i[n] - i[n-1]) + (1 - kl) x[n-1]) / (1 + kl) |
| pole pair, kp = tan(w0 DT / 2) | ZT0 w0^2 / (s^2 + s w0/Q + w0^2) | y[n] = (ZT0 kp^2 (x[n] + 2 x[n-1] + x[n-2]) - 2 (kp^2 - 1) y[n-1] - (1 - kp/Q + kp^2) y[n-2]) / (1 + kp/Q + kp^2) |
| delay, TD = (N + fr) DT | e^(-s TD) | OUT[n] = VOUT + (1 - fr) y[n-N] + fr y[n-N-1] |

The delay line is a ring of N_max + 1 reals (N_max = the longer range's whole steps plus one),
written once a clock, so that a tap k clocks back is one read; a shift register of the same
length gave the same outputs but took 10x the run time in Icarus (1.7 s against 17 s for a
six-point sweep at DT = 1 ps with TD = 100 ps). The linear read between two taps is itself a
low-pass, |H| = cos(w DT / 2) at fr = 1/2: 0.99988 at 5 GHz for DT = 1 ps (the sweep), 0.995 for
DT = 6.25 ps (HG's PRBS runs at 64 steps a bit). At DT = 1 ps the -3 dB point of a 3 GHz pair
moves by ~1e-4.

OUT changes on clk's rising edge (a non-blocking update), so a bench reads it on the falling edge
after it. model/tb_sweep.sv once read it in the same active region as the edge, before the
update: its phase lagged by 360 f DT (0.36 deg at 1 GHz). It now sets iph on a falling edge and
reads OUT on the next one, as model/tb_prbs.sv does.

## The fit

| Parameter | From | How |
|---|---|---|
| H(f) | model/core.sp x model/buffer.sp | product of the core's block response (photocurrent to OUTN: the photodiode at IN, M_P's well junction, the buffer as its load, the LA stage on OUT) and the buffer's (OUT / INN, INN driven at OUTN's DC level from the core deck through 1 kohm, the LA stage as load), both decks built from the leaves as the top cell joins them, 10 kHz to 20 GHz at 100 points a decade |
| ZT0 | H | \|H\| at 100 MHz (log-log interpolated), the sign of Re H there; refused when \|Re H\| < \|H\| / 2 |
| F0, Q | \|H\| | least squares of (ZT0 / \|H\|)^2 - 1 = a u + b u^2, u = (f / 1 GHz)^2, from 100 MHz to the first point 6 dB down; F0 = 1 GHz b^(-1/4), 1/Q^2 = a (F0 / 1 GHz)^2 + 2 |
| FHP | \|H\| | the low -3 dB corner (meas/ac.tcl, ac::low_corner) |
| TD | arg H | least-squares slope, through the origin, of the phase of H / (the model without delay) against w over the same span, the phase unwrapped from 100 MHz up; refused when the phase at 100 MHz is over 90 deg off, or when the slope is a lead of more than 0.1 ps |
| VOUT | model/buffer.sp | OUT's DC level in the buffer deck's operating point |

## What the rows compare

hg_model_bw and wr_model_bw (limit 10%) hold |model - transistors| / transistors of the -3 dB
point (meas/ac.tcl's definitions): the model, fitted to the block decks and swept in Icarus, against
the whole TIA, the top cell as the ac bench builds it (bench/ac.sp's circuit). The top comes from
signoff's netlist when the configuration lists it (with its layout: one flat extracted subcircuit,
wires between the blocks included), else from cells/ulltia.spice; the whole-TIA decks probe no
inner net. With every cell schematic the block decks are the same circuit as the whole TIA, so the
rows then hold the fit and the model's discretisation alone; with the top extracted they also hold
the wires between the blocks, which the block decks built from the leaves lack.

The bench prints as information, no row holding them:

- err_2bw_db: 20 log10 |Zt model / Zt transistors| at twice the whole TIA's -3 dB point. The pair
  stands for more than two poles (IN, P, OUTN, the CS gate, OUT). Beyond the band the transistors'
  roll-off steepens to 72 dB a decade (HG) and 84 (WR) at twice the -3 dB point and 99 and 116 at
  four times (tt, schematic, the run below), where the pair's tends to 40: the model reads high
  there.
- prbs_rms_mv, prbs_rms_pct: the rms difference of the model's PRBS7 waveform from the whole TIA's
  transient, in mV and over the nominal swing 40 uA x |Zt(100 MHz)| of the whole TIA. The source is
  the eye benches' (bench/eye_hg.sp and bench/eye_wr.sp's circuits, bench/lib/prbs7_*.inc; 2.5 Gb/s
  with 80 ps edges in HG, 5 Gb/s with 40 ps in WR), run for two patterns (step UI / 50); the
  second pattern is compared, at the model's steps (UI / 64), the transistors read linearly between
  their points.
- td_ps and the other fitted parameters.

## Figures

The model bench of `make test` (`signoff run signoff/ulltia.toml`) on the sources of commit
db4ead1, every cell extracted: the block decks take the leaves' extractions, the whole TIA the
top's (wires between the blocks included).

| Corner | Range | TD (ps) | -3 dB model / TIA (GHz) | bw_err_pct | err_2bw_db | PRBS7 rms (mV) | rms / swing (%) |
|---|---|---|---|---|---|---|---|
| tt | HG | 80.7 | 2.264 / 2.270 | 0.26 | +3.52 | 1.22 | 1.17 |
| tt | WR | 64.9 | 3.441 / 3.473 | 0.93 | +6.28 | 0.71 | 2.09 |
| ss_hot | HG | 94.7 | 1.902 / 1.916 | 0.73 | +4.01 | 1.27 | 1.21 |
| ss_hot | WR | 75.7 | 2.705 / 2.725 | 0.74 | +5.65 | 0.67 | 1.79 |
| ss_cold | HG | 86.9 | 2.046 / 2.057 | 0.55 | +3.61 | 1.57 | 1.22 |
| ss_cold | WR | 69.7 | 3.058 / 3.082 | 0.77 | +6.09 | 0.80 | 1.81 |
| ff_cold | HG | 70.8 | 2.553 / 2.550 | 0.10 | +2.89 | 1.04 | 1.12 |
| ff_cold | WR | 57.9 | 4.080 / 4.112 | 0.77 | +6.54 | 0.65 | 2.21 |
| ff_hot | HG | 78.6 | 2.405 / 2.409 | 0.18 | +3.63 | 0.89 | 1.18 |
| ff_hot | WR | 63.9 | 3.614 / 3.638 | 0.67 | +6.33 | 0.54 | 2.20 |

The same bench with every cell schematic: `signoff sim signoff/ulltia.toml model --corner CORNER
--schematic --out /tmp/model/sch_CORNER -j 1` (the top listed in signoff/ulltia.toml and taken
from signoff's netlist), on commit 0091065 with the working tree's uncommitted changes of the time
(among them the model's files, the top listed in signoff/ulltia.toml, cells/ulltia_range.spice):

| Corner | Range | TD (ps) | -3 dB model / TIA (GHz) | bw_err_pct | err_2bw_db | PRBS7 rms (mV) | rms / swing (%) | Run time |
|---|---|---|---|---|---|---|---|---|
| tt | HG | 79.8 | 2.292 / 2.296 | 0.17 | +2.84 | 1.48 | 1.42 | 48 s |
| tt | WR | 66.2 | 3.441 / 3.472 | 0.89 | +5.22 | 0.96 | 2.81 | |
| ss_hot | HG | 93.6 | 1.898 / 1.906 | 0.42 | +3.06 | 1.36 | 1.28 | 54 s |
| ss_hot | WR | 77.1 | 2.685 / 2.703 | 0.67 | +4.49 | 0.86 | 2.30 | |
| ss_cold | HG | 86.1 | 2.049 / 2.056 | 0.34 | +2.83 | 1.67 | 1.29 | 52 s |
| ss_cold | WR | 71.1 | 3.037 / 3.061 | 0.81 | +4.99 | 1.03 | 2.33 | |
| ff_cold | HG | 70.1 | 2.624 / 2.621 | 0.13 | +2.48 | 1.38 | 1.47 | 50 s |
| ff_cold | WR | 58.9 | 4.110 / 4.144 | 0.83 | +5.58 | 0.91 | 3.09 | |
| ff_hot | HG | 77.5 | 2.452 / 2.455 | 0.14 | +2.95 | 1.15 | 1.51 | 51 s |
| ff_hot | WR | 64.7 | 3.629 / 3.658 | 0.79 | +5.17 | 0.78 | 3.16 | |

Run time is the whole bench at the corner on one core: ~3 s for the three AC decks, 15 s (HG) and
12 s (WR) for the two transients, the rest Icarus and Tcl; 9 s before the transients and the delay.

The delay's effect, tt, schematic (the run above, the model run again with TD = 0 and with the
transistors' trace shifted in 2 ps steps, scratch): without the delay the waveforms differ by
20.0 mV rms (HG) and 10.6 mV (WR); the best shift of the transistors' trace is 80 and 66 ps, and
leaves 1.48 and 0.97 mV; the fitted delays, 79.8 and 66.2 ps, leave 1.48 and 0.96 mV.

## Tests

tests/model.test (run with `tclsh tests/run.tcl`): the fit (a complex and a real pair found again,
ZT0's sign, the product, a known delay through the whole fit, a delay whose phase wraps, a lead and
a garbled phase refused), the model in Icarus against closed forms (the -3 dB point, the step, the
high-pass's decay, the phase, a delay of whole and part steps on a sine and on a step), the rms
measure on two known sines and an offset, refused inputs (a missing parameter or delay, a garbled
or short waveform, a raw file cut short, a missing netlist, a netlist without the leaves), and the
top cell's source.

## Not modelled

The slow settling of OUT after a change of RANGE (the coupling's, 2.4-3.9 us), noise, limiting at
large photocurrent, and the magnitude of the poles beyond the pair (err_2bw_db).
