# hyarin

hyarin is an integer-N sub-sampling ring PLL for the PHY of a wide stacked-memory interface. It
multiplies a 250 MHz reference by N = 14 to 18 to a differential clock of 3.5 to 4.5 GHz, on the
ASAP7 PDK at 0.7 V. A sub-sampling phase detector and a tri-state PFD share one loop filter, and a
handover stage moves the pump current from the sampling path to the PFD path as the phase error
grows (soft loop-gain switching). The ring runs on a regulator whose reference is the filter
voltage, and a 4-bit capacitor bank sets its band. A 6-bit capacitor DAC and a clocked comparator
keep the control voltage through standby.

This is a pre-layout design on the PDK's predictive models. Every circuit is a hand-written SPICE
subcircuit in `circuits/`, run in ngspice.

## Block diagram

```
 ref ─► refbuf ──ref_s, ref_sb, pulse────► sampler ──────────┐
          │                                   ▲ p3,n3         │
          └─ref_d─► pfd ◄─div── divider ◄─────┤               ▼
                     │ up,dn                  │          vctrl ──► filter (R1, C1 on c1, C2)
                     ├──► pump ───────────────┼──────────► │           ▲ force_up/dn, isolate
                     └──► handover ─iss,ipfd──┘             ├──► regulator ─vreg─► ring ─p2,n2─► outbuf ─► clk_p, clk_n
                             ▲ itotal                       └──► comparator ◄── cdac ◄── bias (vlo, vhi)
                            bias
```

The divider and the sampler both watch the ring's p3/n3 pair, so the PFD's zero follows the
sampler's crossing at every frequency. The ports of every block are listed in the design notes
under `doc/blocks/`, and the wiring is `circuits/hyarin.sp`.

## Results

Figures are from the schematic (ngspice on the PDK models) unless marked model. The run that made
each figure is named beside it. Rows that are not met yet, and parts that are not built yet, are
listed in `signoff/pending` with their reasons.

RESULTS_TABLE

## Running it

The main job runs the closed transistor loop at the typical corner, prints its figures and writes
the lock transient plot to `doc/lock_tt.png`:

```
make lock
```

It takes about LOOP_MINUTES minutes on one thread. The tests (the known-answer tests of the
measurement code, then the whole sign-off) run with:

```
make test
```

`make blocks` runs every block bench at one corner (`CORNER=ss_hot make blocks`), and
`make tuning` redraws `doc/tuning_tt.png`.

## What you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. The project needs it; `.ci/run` does not install it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with OSDI | every simulation, with the PDK's compiled BSIM-CMG model |
| ASAP7 PDK under `$PDK_ROOT` | `models/ngspice/7nm_{TT,SS,FF}.pm` and `models/osdi/bsimcmg.osdi` |
| Python 3.11 with numpy, scipy, matplotlib and pytest | benches, measurements, tests (`requirements.txt`) |

`.ci/run` installs the Python packages into `build/venv` and installs ngspice from the
distribution if it is missing, then runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and `hyarin.sp`, which wires them |
| `benches/` | block benches (`NAME.sp` with its driver `NAME.py`), the oscillator bench, the loop bench, and the behavioural blocks in `benches/behavioural/` |
| `hyarin/` | ngspice runner, waveform measurements, oscillator characterisation, loop deck |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review, failures, loop run record, block design notes, plots |
| `tests/` | known-answer tests; `tests/cases/` holds the inputs that the project writes |
