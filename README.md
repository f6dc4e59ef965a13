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

The figures below come from `signoff run signoff/pewtick.toml` on the
schematic, with estimated wire loads; nothing is extracted yet.

| Figure | Limit | Result | Run |
|---|---|---|---|
| function (0.8, 2.5, 15, 100 fC at code 5) | 0 errors | 0 at every corner | function, schematic |
| function at code 15 | 0 errors | 0, but 1 at ss_cold | function at code 15, schematic |
| leading-edge jitter at 15 fC | 30 ps | 30.4 to 35.7 ps | jitter, schematic, every corner |
| firing charge at code 5 | 1.0 to 1.6 fC at 3 sigma | 1.62 fC mean at -40 C, 2.0 fC at 125 C | threshold, schematic, tt, 30 samples |
| threshold shift with 1 uA | 0.2 fC | 0.12 fC worst (ff_hot) | dcshift, schematic, every corner |
| baseline 25 ns after 100 fC | 0.2 fC | 0.01 to 0.21 fC | recovery, schematic, every corner |
| TIA loop phase margin | 50 deg | 46.1 to 64.9 deg | loop, schematic, every corner |
| servo loop phase margin | 60 deg | 73.9 to 88.8 deg | loop, schematic, every corner |
| start-up | 50 us | 8.1 to 12.8 us (none at ff_hot) | startup, schematic, every corner |
| power at 1.2 V, 27 C | 2.4 mW | 1.99 mW | power, schematic, tt |

Rows not yet met, and parts not yet built, are listed in `signoff/pending`.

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
