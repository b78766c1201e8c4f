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

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lock reached and held (transistor loop) | at most 500 ns | 64 ns | settles at 224 ns, not certified | operating point fails | `signoff run` (CI), bench `loop` |
| Static phase error | at most 10 ps | 5.46 ps | not measured | not measured | `loop_tt`: `make lock` |
| Reference spur at 4 GHz | at most -32 dBc | -53.4 dBc | not measured | not measured | `loop_tt` |
| Locked power at 4 GHz | at most 12 mW | 2.02 mW | | | `signoff run`, bench `loop` |
| Sampler offset, three sigma over 20 seeds | at most 10 ps | 7.28 ps | bench fails | bench fails | `signoff run`, bench `sampler` |
| Lowest frequency of any band | at most 3.5 GHz | 0.64 GHz | 0.71 GHz | 0.63 GHz | `signoff run`, bench `osc` |
| Highest frequency of any band | at least 4.5 GHz | 9.71 GHz | 6.06 GHz | 15.0 GHz | same |
| Smallest overlap of adjacent bands | at least 4 % | 146 % | 111 % | 165 % | same |
| Ring load step, ref_s held high against low | at most 0.1 % | 0.004 % | 0.013 % | 0.009 % | same |

All figures above are schematic. `signoff run` ends SIGNOFF OPEN: the rows not met yet and the parts
not built yet are listed in `signoff/pending`. The loop model, and with it the bandwidth, phase
margin, gain balance, relock, cold start and jitter rows, is not built yet, nor are the logic and
the standby path. At ss_hot the loop settles 224 ns after its first edge, later than the 200 ns
that the bench's step schedule can certify, and at ff_cold the whole core's operating point does
not converge yet. `doc/loop.rst` describes the loop run and its CPU time, `doc/design_review.rst`
the review findings and the changes to the plan, and `doc/failures.rst` the design failures met
on the way.

![Lock transient at tt](doc/lock_tt.png)

## Running it

The main job runs the closed transistor loop at the typical corner, prints its figures and writes
the lock transient plot to `doc/lock_tt.png`:

```
make lock
```

It takes about 20 minutes on one thread. The tests (the known-answer tests of the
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
| `tests/` | known-answer tests of the measurement code and the sampler offset statistic |
