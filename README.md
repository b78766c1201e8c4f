# hyarin

hyarin is an integer-N sub-sampling ring PLL for the PHY of a wide stacked-memory interface. It
multiplies a 250 MHz reference by N = 14 to 18 to a differential clock of 3.5 to 4.5 GHz, on the
ASAP7 PDK at 0.7 V. A sub-sampling phase detector and a tri-state PFD share one loop filter, and a
handover stage moves the pump current from the sampling path to the PFD path as the phase error
grows (soft loop-gain switching). The ring runs on a regulator whose reference is the filter
voltage, and a 4-bit capacitor bank sets its band. A 6-bit capacitor DAC and a clocked comparator
keep the control voltage through standby.

This is a pre-layout design on the PDK's predictive models. Every circuit is a hand-written SPICE
subcircuit in `circuits/`, run in ngspice. The control logic is SystemVerilog in `rtl/`, and a
loop model in `hyarin/model.py` judges the loop's dynamics, cold start, relock and jitter.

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

Figures are from the schematic (ngspice on the PDK models) or from the loop model, as the Source
column says. Model figures come from block measurements made in the same run at that corner.
Jitter is an estimate from simulated sensitivities and device noise, not from a noisy transient.
The run is the sign-off run of these circuits (`signoff run signoff/hyarin.toml` in `.ci/run` on a
clean clone of commit 66e82b7, which added the standby path and the logic's flow; the run of
commit 529ee33, which changed documents only, gave the same figures), bench by bench. The CPU and wall time of a run pinned to two cores are in `doc/loop.rst`. Rows that are not met yet, and parts that are not built yet, are
listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_hot | ff_cold | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency of any band | at most 3.5 GHz | 0.612 GHz | 0.653 GHz | 0.616 GHz | schematic, `osc` |
| Highest frequency of any band | at least 4.5 GHz | 9.15 GHz | 5.64 GHz | 14.3 GHz | schematic, `osc` |
| Smallest overlap of adjacent bands | at least 4 % | 146 % | 114 % | 165 % | schematic, `osc` |
| Lock reached and held (transistor loop) | at most 500 ns | 76 ns | 124 ns | 216 ns (settling run) | schematic, `loop` |
| Static phase error, worse side of the step, settled | at most 10 ps | 1.14 ps | 4.37 ps | 5.31 ps (settling run) | schematic, `loop` |
| pe_large high over the hold, and over the last ten cycles (own rows) | 0 and 0 % | 18.1 and 0 % | 0 and 0 % | 9.0 and 100 % (settling run) | schematic, `loop` |
| Reference spur at 4 GHz | at most -32 dBc | -54.6 dBc | -50.7 dBc | -63.9 dBc (settling run) | schematic, `loop` |
| Locked power at 4 GHz | at most 12 mW | 2.60 mW | 2.05 mW | 3.30 mW | schematic, `loop` (judged at tt) |
| Sampler offset, three sigma over 20 seeds | at most 10 ps | no figure (seed 20 stopped, listed) | 15.0 ps | 16.4 ps | schematic, `sampler` |
| Sampling path's zero with no mismatch (own row) | -5 to 5 ps | -0.14 ps | -3.56 ps | -0.53 ps | schematic, `zero` |
| ref_d after the fall of ref_s (own row) | 10 to 100 ps | 39.3 ps | 62.7 ps | 23.4 ps | schematic, `zero` |
| Model against transistor loop after a 50 ps step, from its state at the step | at most 20 % | 12.1 % | 37.4 % | 21.8 % (settling run) | model and schematic, `loop` |
| Bandwidth, smallest and largest over bands and N | 5 to 12 MHz | 7.95 to 8.93 MHz | 7.85 to 9.30 MHz | 7.85 to 8.39 MHz | model, `model` |
| Phase margin through the handover and the boost | at least 50 deg | 56.1 deg | 53.1 deg | 55.2 deg | model, `model` |
| Filter's phase lead less the sample's hold, worst over 5 to 12 MHz (own row) | at least 50 deg | 59.4 deg | 55.3 deg | 58.3 deg | schematic, `filter` |
| Sampling over PFD path gain | 0.8 to 1.25 | 1.03 to 1.32 | 0.96 to 1.23 | 1.16 to 1.49 | model, `model` |
| Cold start with band search, worst N | at most 4 us | 1.84 us | 2.36 us | 1.26 us | model with the RTL, `model` |
| Relock, worst of 40 wakes (32 after 100 us of standby over a ring period of phase at N = 14, 16 and 18, and 8 with c1 1.5 LSB off) | at most 400 ns | 995 ns (307 ns after 100 us) | 743 ns (251 ns) | 515 ns (303 ns) | model with the RTL, `model` |
| Lock pin after those wakes, and the phase error at its rise (own rows) | at most 400 ns and 10 ps | 863 ns, 22.4 ps (391 ns, 6.9 ps after 100 us) | 715 ns, 39.0 ps (391 ns, 4.8 ps) | 703 ns, 6.1 ps (403 ns, 6.1 ps) | model with the RTL, `model` |
| Integrated jitter, 100 kHz to 100 MHz (estimate) | at most 5 ps, stretch 3.5 ps | 2.94 ps | 2.97 ps | 2.81 ps | model, `model` |
| Logic bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | | | Icarus with the model, `logic` |
| Worst setup slack (slow library), worst hold slack (fast library), both with a 5 % derate, and routing violations | at least 0, at least 0, 0 | 613 ps, 19.5 ps, 0 | | | routed logic, `flow` |
| Restore error after standby, standby power (stretch) | at most 1 LSB, at most 0.2 mW | not measured | | | the standby bench does not run to its end yet (`doc/standby.rst`) |
| Ten transistor cycles from lock: wrong counts, sign of the correction (own rows) | 0, and 1 | | | 0, and 1 | schematic, `loop` (transistor run) |

On the FF models the loop bench takes the specification's two-run form, because the whole
transistor run needs a 2.5 ps step there and took 40 minutes of CPU. The ff_cold figures marked
"settling run" come from a closed run whose ring and divider are behavioural models fitted to
their benches at ff_cold, with every other block on transistors, and ten reference cycles of the
whole core on transistors, started in lock, show the count and the correction (`doc/loop.rst`).
The settling run's spur is read from a ring whose waveform the model sets, so it reads about
11 dB below the transistor ring's (-55.4 dBc in the last whole transistor run).

`signoff run` ends SIGNOFF OPEN. The loop locks at all three corners (on transistors at tt and
ss_hot, in the two-run form at ff_cold) and meets its static phase error, read after the slow
tail on both sides of a reference step, its spur and its power there, and the model meets
bandwidth, phase margin, cold start and jitter at every corner. The logic goes through the PDK's
stock OpenROAD flow with positive setup and hold slack and no routing violation. The sampler's
offset over mismatch misses at ss_hot and ff_cold (15.0 and 16.4 ps), the sign-off run's tt
offset stopped at one seed (listed), and the sampling path's gain sits up to 1.5 times the PFD
path's. An auto-zeroed sampling pump met the offset at tt and ss_hot (6.9 and 5.8 ps) and
the gain balance at every corner, but it puts the path's zero at +10.8 ps at ff_cold, so it is
not in the core (`doc/attempts/sampler_offset-4.rst`). Started from the transistor loop's state
at the step, the model's step response comes within 12 % of the loop's at tt, but 37 % at ss_hot
and 22 % at ff_cold (`doc/attempts/model_agreement-5.rst`). pe_large is high in lock at ff_cold,
because the PFD's zero is trimmed at tt only.

The standby path is built: a follower holds vctrl at c1 while C1 is isolated, the restore
current comes from the bias's irest with fine and coarse weights, and eight DAC windows place the
6-bit span across the control range. Every wake after 100 us of standby relocks within 307 ns,
over a whole ring period of wake phase and at N = 14, 16 and 18, but a wake with c1 1.5 LSB off
its code, as after a standby long enough to drift, takes up to 995 ns, because no top-up in
standby keeps c1 at its value at entry (`doc/attempts/relock-1.rst`). The standby bench, which
runs the core on transistors under the RTL through ngspice's d_cosim, does not run to its end
yet (`doc/standby.rst`), so the restore row has no figure. `doc/datasheet.rst` gathers every row
with its limit, margin and run.

`doc/corners.rst` gives every bench at the crossings of the corners' conditions (ss at -40 C, ff
at 125 C and 0.665 V, and the passives crossed), and `doc/wire_load.rst` every row's margin with
the wire load doubled, both on the circuits before the standby path. `doc/loop.rst` describes the
loop run and its CPU time, `doc/model.rst` the model, `doc/logic.rst` the logic and its flow,
`doc/standby.rst` the standby bench, `doc/design_review.rst` the review findings and the changes
to the plan, `doc/failures.rst` the design failures met on the way and `doc/attempts/` the
recorded attempts at the rows still missed.

![Lock transient at tt](doc/lock_tt.png)

The plot is the loop bench's run at tt on the schematic, from the `.ci/run` sign-off run of these
circuits, redrawn from its run folder with `benches/loop.py --redraw`. The phase noise plot below
is the model's estimate at tt from `make phase-noise` on `tests/cases/blocks_tt.json` (2.88 ps).

![Phase noise by source at tt](doc/phase_noise_tt.png)

## Quick start

Two commands cover most use, and each sets itself up on a fresh clone. The Makefile makes a Python
environment in `build/venv` from `requirements.txt` when it is missing, and runs every script,
test and `signoff` bench from it. ngspice, Icarus Verilog, the PDK and `signoff` must already be on
the machine (see [What you need](#what-you-need)).

| Command | What it does |
|---|---|
| `make lock` | the closed transistor loop at tt and N = 16 with its figures and `doc/lock_tt.png`; `make lock CORNER=ff_cold N=14` runs another corner and N |
| `make test` | the known-answer tests, then the whole sign-off |

## Logic

The control logic (`rtl/`, SystemVerilog) runs on ref_clk and sequences power-up, band search,
acquisition, lock detection, standby and wake, with a register port synchronous to ref_clk. Its
states, registers and bench are in `doc/logic.rst`. It closes its loops around the loop model in
Icarus through cocotb.

| Port | Direction | Use |
|---|---|---|
| ref_clk | in | 250 MHz, from the refbuf's always-on squarer |
| rst_n | in | asynchronous reset, a cold start |
| standby | in | 1 parks the PLL and keeps its codes |
| reg_addr[3:0], reg_wdata[7:0], reg_write | in | register port |
| reg_rdata[7:0] | out | register read data |
| div_clk, pe_large, cmp | in | from the core: divided clock, large-error flag, comparator |
| lock, loss_of_lock, cal_done, cal_fail | out | status |
| band, ndiv, itrim, boost, en_*, div_rst, pfd_rst, hold, force_up, force_dn, coarse, isolate, dac_rst, dac, window, cmp_clk | out | block controls |

## Loop model

`hyarin/model.py` is an edge-by-edge time-domain model of the loop (`doc/model.rst`). The model
bench measures every block at the corner in ngspice (`hyarin/characterise.py`), builds the model
from those figures and prints the bandwidth, phase margin, gain balance, cold start, relock and
jitter rows. Cold start and relock run the logic's RTL in Icarus against the model. Jitter is an
estimate from simulated sensitivities and device noise (`hyarin/noise.py`), not from a noisy
transient, and is plotted by source in `doc/phase_noise_tt.png`.

## Running it

The tests (the known-answer tests of the measurement code and the model, then the whole sign-off)
run with:

```
make test
```

`.ci/run` installs what it needs and runs this command. The sign-off part runs the loop, osc,
sampler, zero, filter and model benches at tt, ss_hot and ff_cold, the logic and flow benches
once, and the four planted faults below. On the FF models the loop bench takes the two-run form
(`doc/loop.rst`). Each fault is a patch that signoff applies to a copy of the project, and it must
fail its row there.

| Fault | Slip | Row that must fail |
|---|---|---|
| `logic_count_either_capture` | the lock detector calls a count window wrong when either capture misses it | `logic_bench` |
| `filter_c2_decade` | C2 of the loop filter written as C1/10 in place of C1/30 | `filter_margin` (filter bench) |
| `sampler_offset_leg` | the sampler's offset leg with 2 fins in place of 5 | `sampler_zero` (zero bench) |
| `flow_fast_libraries` | the flow's fast-corner library list copied from the slow one, so hold is repaired at the slow corner only | `logic_hold` (flow bench) |

Other targets:

| Target | What it does |
|---|---|
| `make lock` | closed transistor loop at one corner and N (`CORNER=tt N=16`), and its plot (`doc/lock_tt.png` at N = 16) |
| `make lock-ends` | the closed loop at N = 14 at ff_cold and N = 18 at ss_hot, where the bands end (`doc/loop.rst`) |
| `make osc-starts` | ring starts over the reach, four-level tuning curves and the sampler's load step at one corner, outside CI |
| `make convergence` | the loop at tt with reltol and the time step halved, and the move of the settled phase error |
| `make model` | the model bench at one corner |
| `make model-blocks`, `make itrim-table` | the block figures of the three corners, and `rtl/itrim_table.svh` from them |
| `make logic`, `make logic-synth` | the logic bench, and a generic Yosys synthesis of `rtl/` |
| `make flow` | the logic through the PDK's stock OpenROAD flow, timed at the slow and fast libraries (`doc/logic.rst`) |
| `make phase-noise`, `make tuning` | `doc/phase_noise_tt.png`, `doc/tuning_tt.png` |
| `make blocks` | every block bench at one corner (`CORNER=ss_hot make blocks`) |
| `make wireload` | every cornered bench at 0.3 fF of wire load on every local net (`JOBS=2`), then `doc/wire_load.rst` against a sign-off run (`SIGNOFF_RUN=build/signoff/hyarin`) |
| `make wireload-report` | `doc/wire_load.rst` again from runs that exist |

## What you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. The project needs it; `.ci/run` does not install it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with OSDI | every simulation, with the PDK's compiled BSIM-CMG model |
| ASAP7 PDK under `$PDK_ROOT` | `models/ngspice/7nm_{TT,SS,FF}.pm` and `models/osdi/bsimcmg.osdi` |
| Icarus Verilog 12 or 13 | the logic bench and the reset test, and cold start and relock in the model bench |
| Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb 2.1 | benches, model, measurements, tests (`requirements.txt`) |
| Yosys with `read_slang`, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` with the asap7 platform | the flow bench and `make logic-synth` |

`.ci/run` installs the Python packages into `build/venv`, and installs ngspice and Icarus from the
distribution if they are missing, then runs `make test`. It stops at once if OpenROAD, Yosys or
the flow's asap7 platform is missing, because no package installs them.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and `hyarin.sp`, which wires them |
| `rtl/` | the control logic, and the generated itrim table |
| `benches/` | block benches (`NAME.sp` with its driver `NAME.py`), the oscillator, sampler offset, model, loop and logic benches, and the behavioural blocks in `benches/behavioural/` |
| `hyarin/` | ngspice runner, waveform measurements, oscillator characterisation, loop deck, block measurements, loop model, noise sources, logic co-simulation |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review, failures, recorded attempts, loop, model and logic notes, block design notes, the crossings (`corners.rst`), the wire-load report (`wire_load.rst`), plots |
| `tests/` | known-answer tests, test cases (`tests/cases/`, the model's measured blocks) and the planted faults (`tests/faults/`) |
