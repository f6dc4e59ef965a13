# Pewtick

Pewtick is the timing front end of one avalanche-photodiode channel of a
lidar receiver, on IHP SG13G2. A shunt-feedback TIA turns the diode's charge
into a voltage pulse, and a two-stage continuous-time leading-edge
discriminator drives `out` high while the pulse is over threshold. A
baseline servo holds the discriminator's decision node one programmed offset
above the output inverter's trip point, so the offsets of the TIA and both
stages, the temperature and the diode's DC current are cancelled. The
threshold is set by a 4-bit rppd ladder; code 5 is the 1.3 fC setting.

```
 in ──┬────────► TIA ──tia_out──► stage 1 ──► stage 2 ──s2──► inverter ──► out
      │           │ vref_bl ────────►┘                  │
   3.5 pF         │                                     ▼
  (sensor)        └◄── i_servo ◄── servo (OTA + cmim) ◄─┤
                                        ▲               │
                     thr[3:0] ─► ladder ┘ vtarget   vtrip (replica inverter)
                     iref ─────► bias ─► every block (constant-gm core for the gain devices)
```

The TIA's open-loop gain is set by an rppd divider in parallel with its
feedback resistor, and its input device and both stage tails take their
current from a constant-gm core, so the chain gain is a ratio of resistors
to first order. Stage 2 is an NMOS pair with rppd loads, and a slow
common-mode loop holds its outputs' midpoint at vtarget, so the pair rests
at balance at every code. The ladder takes three tenths of its current
from the constant-gm core, so that the threshold holds at both ends of the
temperature range. The TIA, the first discriminator stage and the servo are
drawn in Magic from the kit's device generators (pictures in doc/).

## Results

The table below gives each row of the specification and of the project
at the worst corner, with the range over the five corners of the limits
file unless the row names fewer. The schematic column comes from
`signoff sim signoff/pewtick.toml` with `--schematic` over every bench,
with estimated wire loads between the cells. The extracted column comes
from a whole `signoff run signoff/pewtick.toml`, the run that CI makes, in
which the TIA, stage 1 and the servo are simulated from their extracted
layouts (capacitance only) and the other cells from their schematics.
Both are runs of the present cells. The whole run was made before the
benches gained the 1 Tohm node shunt of benches/channel.inc and before the
model's refit for the rebuilt stage 2, so the model rows' extracted
figures come from `signoff sim signoff/pewtick.toml model` on the present
model; CI prints its own run. signoff's own report labels every figure of
this configuration `schematic`; its netlists show the extracted cells.

| Figure | Limit | Schematic | Extracted | Bench |
|---|---|---|---|---|
| missed or extra events, 0.8 to 100 fC, code 5, tt | 0 | 0 | 0 | function |
| missed or extra events, code 5, every corner | 0 | 0 at every corner | 0 at every corner | function |
| missed or extra events, code 15 | 0 | 0 at every corner | 0 at every corner | function at code 15 |
| missed or extra events, ff, 125 C, 1.08 V | 0 | 0 | 0 | function at ff_hot, 1.08 V |
| leading-edge jitter at 15 fC | 30 ps | 25.4 to 32.2 ps, worst at ff_cold, not met | 26.9 to 34.2 ps, worst at ff_cold, not met | jitter |
| firing charge at code 5, mean and 3 sigma of 30 samples | 1.0 to 1.6 fC | 1.02 to 1.56 at -40 C, 1.07 to 1.40 at 125 C | 1.08 to 1.56 at -40 C, 1.11 to 1.50 at 125 C; the mismatch run is at tt only, and with mismatch the row fails at ff_cold | threshold, tt |
| firing charge at code 5 without mismatch | 1.11 to 1.49 fC | 1.16 to 1.54 fC, worst at ff_cold, not met | 1.22 to 1.59 fC, worst at ff_cold, not met | dcshift |
| threshold shift with 1 uA of DC input | 0.2 fC | 0.010 to 0.018 fC, worst at ss_hot | 0.010 to 0.019 fC, worst at ss_hot | dcshift |
| baseline error 25 ns after 100 fC | 0.2 fC | 0.006 to 0.132 fC, worst at ff_hot | 0.014 to 0.145 fC, worst at ff_hot | recovery |
| TIA loop phase margin | 50 deg | 71.1 to 77.7 deg, worst at ss_cold | 70.2 to 77.9 deg, worst at ss_cold | loop |
| TIA replica loop phase margin | 50 deg | 69.1 to 75.8 deg, worst at ff_hot | 67.3 to 70.7 deg, worst at ff_hot | loop |
| servo loop phase margin | 60 deg | 77.4 to 80.7 deg, worst at ff_hot | 75.5 to 79.2 deg, worst at ff_hot | loop |
| stage 2 common-mode loop phase margin | 60 deg | 88.6 to 90.3 deg, worst at ff_cold | 88.6 to 90.2 deg, worst at ff_cold | loop |
| start-up to 1 mV of the settled TIA output | 50 us | 13.2 to 31.7 us, worst at ss_cold | 13.1 to 31.7 us, worst at ss_cold | startup |
| s2 against vtarget after start-up | 10 mV | 0.08 to 1.38 mV, worst at ss_cold | 0.08 to 1.38 mV, worst at ss_cold | startup |
| events wrong on a 2.5 fC pulse after start-up | 0 | 0 at every corner | 0 at every corner | startup |
| core current after start-up | 2.5 to 10 uA | 3.43 to 6.99 uA | 3.43 to 6.99 uA | startup |
| power at 1.2 V and 27 C | 2.4 mW | 1.929 mW | 1.929 mW | power, tt |
| leading-edge delay at 15 fC, model against transistors | 30 ps | 3.2 to 5.9 ps, worst at ss_hot | 2.3 to 7.6 ps, worst at tt | model |
| model's firing charge at code 5 | 1.11 to 1.49 fC | 1.15 to 1.54 fC, worst at ff_cold, not met | 1.21 to 1.58 fC, worst at ff_cold, not met | model |
| model's firing charge at code 5, tt | 1.11 to 1.49 fC | 1.15 fC | 1.21 fC | model, tt |

The rows not yet met, and the parts not yet built, are listed with their
reasons in `signoff/pending`, which CI prints. The attempts on the open rows
are in the design notes, section 8. The drawn cells' own sign-offs
(`signoff/tia.toml`, `signoff/disc_stage1.toml`, `signoff/servo.toml`) each
end SIGNOFF PASS, with zero DRC errors, an LVS match and one row on the
cell alone: the TIA's A0 of 28.8 to 32.1 (at least 20), stage 1's A1 of 10.27 to 12.20 (at least 10,
also at the crossing of fast process, 125 C and 1.08 V), and the servo's
source current of 3.9 to 18.6 uA (at least 2 uA), all extracted.

Over the five corners the 1 fC pulse gives Gq x A1 x A2 of 32.7 to
48.5 mV/fC (recovery bench, schematic), lowest at ff_cold, where the
pulse's A2 is 0.84 against 1.10 at tt. `make gain` prints Gq, A1, A2 and
their product at every corner and over temperature.

### Threshold spread and the servo

`make servo-removed` runs the threshold bench with 30 samples at -40 and
125 C on the channel and on a copy of the channel top with no servo and a
fixed threshold above the TIA baseline (benches/pewtick_noservo.spice,
centred at 1.19 fC at tt and 27 C without mismatch), with the same seeds,
both with the drawn cells extracted. The table gives its figures, from a
run of the present cells made before the benches gained the 1 Tohm node
shunt of benches/channel.inc.

| Temperature | With the servo | Without the servo |
|---|---|---|
| -40 C | 30 of 30 fire: mean 1.317 fC, 3 sigma 0.239 fC; s2 at rest sigma 1.3 mV | 16 of 30 fire: mean 1.88 fC, 3 sigma 3.06 fC; s2 at rest sigma 69.6 mV |
| 125 C | 30 of 30 fire: mean 1.305 fC, 3 sigma 0.195 fC; s2 at rest sigma 1.4 mV | 21 of 30 fire: mean 2.71 fC, 3 sigma 3.57 fC; s2 at rest sigma 90.2 mV |

Without the servo, 14 samples at -40 C and 9 at 125 C fire with no pulse
or not at all, so the copy's 3 sigma, taken over the samples that fire,
understates its spread, and the target exits 1 after listing them. The
servo cuts the spread of s2's rest level, which covers every sample, by
a factor of 54 to 65.

`make mismatch-split` ranks the blocks' shares of the spread; its table is
in the design notes, section 7.1.

## Use

The project needs the sign-off command `signoff`, ngspice, Magic with the
IHP SG13G2 kit under `PDK_ROOT`, a Python with the klayout module
(`PYTHON_EXE`), Icarus Verilog for the model and gnuplot for the plots. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the drawn cells and runs the function, jitter and power benches of the channel at the typical corner, prints every row met or missed, and exits non-zero if one missed |
| `make test` | runs what CI runs: the unit tests, `make layout`, and a whole `signoff run` of each configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | builds the GDS of the drawn cells into build/gds/ from their Magic scripts |
| `make layout-png` | writes the pictures of the drawn cells into doc/ |
| `make gain` | prints Gq, A1, A2 and Gq x A1 x A2 at every corner, then at the typical corner at -40, 27 and 125 C |
| `make blocks` | runs the block benches at every corner, then at the typical corner at -40, 27 and 125 C |
| `make crossed` | runs the block benches and the function bench at corners that cross the locked ones (benches/crossed.toml), a design aid |
| `make mismatch-split` | the threshold run at -40 and 125 C (tt) with mismatch on one block at a time |
| `make servo-removed` | the threshold run with and without the servo |
| `make scan` | the model's charge scan from 2.5 to 100 fC at tt, ss_hot and ff_cold with walk correction, and the transistors at 2.5, 15 and 100 fC at tt, into build/scan/ |
| `make plots` | draws the datasheet plots into doc/ from the channel runs of benches/plots.toml at tt (extracted), the servo-removed runs and the model's scan in build/scan, running `make servo-removed` and `make scan` first where their runs are missing |

### Real-number model

model/ holds a real-number SystemVerilog model of the channel, one module a
block, run in Icarus. The model bench fits its parameters from block runs
at each corner and compares it with the transistor channel on the 15 fC
bench pulse; datasheet section 10 and design note 11 give its equations,
parameters and figures.

The channel has no synthesised logic: the threshold code comes from pins
and the servo is continuous-time, so the specification's logic items (a
self-checking bench, a reset test in Icarus, the OpenROAD flow and a fault
in logic) have nothing to apply to.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, and the channel top `pewtick.spice` |
| layout/ | the Magic scripts of the drawn cells and the scripts that finish and picture their GDS |
| benches/ | the channel benches, the block benches, their shared pieces and the design-run configurations |
| signoff/ | the sign-off configurations, the locked limits copy and the pending list |
| model/ | the real-number model, its parameter fit and the charge scan |
| tests/ | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| doc/ | the datasheet, the design review, the design notes and the plots |
