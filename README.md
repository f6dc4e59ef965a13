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

## Results

The figures below come from a whole `signoff run signoff/pewtick.toml`, the
run that CI makes, on the schematic with estimated wire loads; nothing is
extracted yet. Each range covers the five corners of the limits file unless
the row names fewer.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| events missed or extra, 0.8 to 100 fC at code 5 | 0 | 0 at every corner | function |
| events missed or extra at code 15 | 0 | 0 at every corner | function at code 15 |
| leading-edge jitter at 15 fC | 30 ps | 31.1 to 43.5 ps (37.7 at tt), not met | jitter |
| firing charge at code 5, mean and 3 sigma of 30 samples | 1.0 to 1.6 fC | 0.97 to 1.80 fC at -40 C, 1.43 to 2.25 fC at 125 C, not met | threshold, tt |
| firing charge at code 5 without mismatch | 1.11 to 1.49 fC | 1.24 to 2.37 fC (1.33 at tt), not met | dcshift |
| threshold shift with 1 uA of DC input | 0.2 fC | 0.008 to 0.027 fC | dcshift |
| baseline error 25 ns after 100 fC | 0.2 fC | 0.008 to 0.195 fC | recovery |
| TIA loop phase margin | 50 deg | 59.0 to 76.1 deg | loop |
| servo loop phase margin | 60 deg | 62.1 to 79.6 deg | loop |
| start-up to 1 mV of the settled TIA output | 50 us | 10.7 to 28.9 us | startup |
| s2 against vtarget after start-up | 10 mV | 3.8 to 4.8 mV | startup |
| power at 1.2 V and 27 C | 2.4 mW | 2.08 mW | power, tt |
| model against transistors at 15 fC | 30 ps | model not built | model |

The rows not yet met, and the parts not yet built, are listed with their
reasons in `signoff/pending`, which CI prints. The chain gain Gq x A1 x A2
from `make gain` is 55.2, 57.6 and 43.6 mV/fC at -40, 27 and 125 C at tt.

## Use

The project needs the sign-off command `signoff`, ngspice and the IHP
SG13G2 kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

| Command | What it does |
|---|---|
| `make` | runs the function, jitter and power benches of the channel at the typical corner and prints their figures |
| `make test` | runs what CI runs: the unit tests and a whole `signoff run` of each configuration in `signoff/`, then prints `signoff/pending` |
| `make gain` | prints Gq x A1 x A2 at the typical corner at -40, 27 and 125 C |
| `make blocks` | runs the block benches at the typical corner |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, and the channel top `pewtick.spice` |
| benches/ | the channel benches, the block benches and their shared pieces |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| doc/ | the design review and the design notes |
