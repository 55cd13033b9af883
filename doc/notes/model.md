# Model

The model (model/demodulator.py) writes the demodulator as its equations. The static output is

    vo = offset + k v1 v2 + k3 v1^3 v2 + (s0 + s2 v2^2) v1^2 + e v2^2,   k = (1 + gain error) 4 / (VC2 - VC1)

and the OTRA's closed-loop pole and two real poles for the RC line shape it in time. For a periodic input the
model takes one period, forms the static output, and filters its spectrum, so DEMOD's mean and ripple and the
harmonics of VO come out of the same equations. The input noise density is white plus flicker,
en^2 = white^2 + flicker^2 / f^slope, and is an estimate.

## Parameters

The model bench (model/bench.py, one command bench in signoff/empiq.toml) runs one deck of block simulations of
the demodulator at the corner that signoff gives it, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

- DC sweeps of v1 over ±100 mV at v2 = +100, 0 and -100 mV give k, k3 and the carrier feedthrough from the
  half-difference of the outer sweeps, the offset and s0 from the middle one, and s2 and e from the
  half-sum of the outer sweeps less the middle one. VC2 - VC1 is read in the same run.
- An AC run at the carrier port with v1 = 100 mV DC gives the OTRA pole (the -3 dB point of VO) and the RC
  line's poles (DEMOD over VO, fitted up to 1 MHz).
- A .noise run with v2 = 100 mV DC and Sparse (KLU breaks .noise) gives the input density from 10 Hz to 2 kHz,
  which is fitted, and the output noise up to 5 kHz, which is compared with the model's. The run fails if the
  poly resistors make no noise.

The even terms (s0, s2, e) are the quad's common-mode residue. Each is under 0.4 mV at 100 mV, and they
partly cancel. The fit leaves about 0.15 mV at the ends of the sweeps, mostly a v1^4 v2^2 shape that the model
does not carry (a quintic term was tried and took out little of it). The model's nonlinearity therefore reads
0.31 % at typical where the transistors' sweep gives 0.18 % (0.60 % against 0.79 % at slow_cold_lowrc), and
`make model` prints both.

The bench then runs the transistors on the main figure (in-phase sines v1 = v2 = 100 mV at 1 MHz from a PD
edge, DEMOD - VCM averaged over ten periods from 290 us) and prints error_pct. It also prints thd_pct
(v1 = 100 mV at 100 kHz, v2 = 100 mV DC), the fitted parameters, the noise estimate and the LPF corner.

## Agreement

| Corner | Model (mV) | Transistors (mV) | error_pct | thd_pct |
|---|---|---|---|---|
| typical | 75.66 | 75.48 | 0.24 | 0.16 |
| slow_cold | 70.72 | 70.48 | 0.34 | 0.26 |
| slow_hot | 64.77 | 64.57 | 0.31 | 0.40 |
| fast_hot | 81.91 | 81.82 | 0.11 | 0.53 |
| slow_cold_lowrc | 92.97 | 92.69 | 0.30 | 0.26 |

These come from the model bench inside a `signoff run signoff/empiq.toml` (core, adder and otra extracted). The
CI run after the model took the testbenches' window mean moved error_pct by under 0.001 %. The
model's in-band output noise lies within 3 % of the .noise run's at every corner.

`make model CORNER=ss` runs the model bench at every locked corner of the named process, adds transistor
points at 10 kHz and 100 kHz, and prints the carrier sweep from 10 kHz to 1 MHz, the THD and the noise estimate.
In `make model CORNER=ss` the transistor points at 10 kHz and 100 kHz lie within 0.25 mV (0.3 %) of the model at all three ss corners.

## Failures on the way

- The first noise deck ran after a `save` list for the DC sweeps, and ngspice then saved no data for the noise
  analysis ("no data saved for Noise analysis"). The noise analysis now runs first, before the save list.
- A white-plus-1/f fit missed the input density by 25 % at 1 kHz, because the flicker part falls as about
  f^-0.9 in power. The fit now has a free slope.
