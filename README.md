# scribe-rail: computationally regulated digital LDO on IHP SG13G2

scribe-rail is a digital low-dropout regulator, delivered as hard IP for a power-management
chip on IHP SG13G2. It feeds a 0.8 to 1.0 V load domain from the 1.08 to 1.32 V input rail
over -40 to 125 C. At every sampling edge eight clocked comparators quantize the error
between the output and the reference, and a solver sets the number of conducting header
units from the regulator's state equation in the same cycle. The solver carries a
loop-delay term, because the headers switch part of the way through the cycle. Two pins
select a fast mode (100 MHz clock, loads up to 4.5 mA) or an economy mode (25 MHz, up to
1 mA), and each mode has its own gain word G_S = C_L/(I_D T).

```
 vref ─┐        ┌──────────── comparator bank ─────────────────────────┐
 vout ─┼──────► │ twin rppd strings ─► 8 tap pairs ─► 8 StrongARM      │─► 8 NAND SR latches ─► comp[7:0]
       │        └─────────────────────────────▲────────────────────────┘                          │
 clk ──┴─► clock buffer (kit cells) ──────────┴──► delay line ─► clk_cmp, clk_upd ───────────────┤
 fast, gs_fast[9:0], gs_eco[9:0], ld_en, rst_n ──────────────────────────────────────────► solver (SystemVerilog)
                                                                                                  │ en[63:0]
 vin ──► header array: 64 sg13_lv PMOS units, each with its own driver ◄─────────────────────────┘
            └──► vout ──► load domain: 1 nF decap behind 0.5 Ω of grid, load current
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | supply | input rail, 1.08 to 1.32 V; also supplies the comparators, delay line, header drivers and solver |
| vss | ground | |
| vout | output | regulated output, sensed at the load domain node |
| vref | input | reference, 0.8 V to the lesser of 1.0 V and vin - 0.15 V; draws at most 25 uA at typical and 28 uA at the fast corner |
| clk | input | 100 MHz in fast mode, 25 MHz in economy mode, 50 % duty |
| rst_n | input | asynchronous reset, active low: every header off, solver history cleared, then a soft start |
| fast | input | 1 selects fast mode, 0 economy mode; takes effect at the next clk_cmp |
| gs_fast[9:0], gs_eco[9:0] | input | G_S = C_L/(I_D T) for each mode, in header units per volt, LSB 1; hold still while the solver runs |
| ld_en | input | loop-delay term on (1, normal use) or off (0, ablation runs only) |

The gain word of a mode assumes that mode's clock period, so the order of a mode change matters.
To enter fast mode, raise clk to 100 MHz first and set fast one or more cycles later. To enter
economy mode, clear fast first and lower clk to 25 MHz one or more cycles later. In the other
order the fast word is applied to 40 ns cycles, four times the intended gain, and the loop
oscillates until the clock changes.

## Results

The regulator's rows run on the schematic comparator bank. The bank is drawn and its offset
row is met on the extracted netlist, but with the drawn bank in the loop the comparators
answer after clk_cmp, so the loop does not yet run on it (see `signoff/pending`). The model
takes its parameters from block runs at each corner and is compared with the transistor step
(see the model note in `doc/`). Each figure names the run that made it.

| Row | Limit | typ | slow | fast | Kind | Run |
|---|---|---|---|---|---|---|
| droop_fast, 0.5 to 4.5 mA, 1 nF | at most 95 mV | 68.4 | 61.4 | 56.2 | schematic | B |
| settle_fast, to 10 mV of final | at most 6 cycles | 8 | 6 | 6 | schematic, **missed** | B |
| update_delay, edge to headers | at most 6 ns at slow | | 4.81 | | schematic | B |
| droop_eco, 0.1 to 1 mA, 1 nF | at most 80 mV | 49.3 | 51.1 | 44.7 | schematic | B |
| regulates, start from reset at 2 mA | at most 15 mV | 2.06 | 5.92 | 3.15 | schematic | B |
| mean_error, 0.1 to 4.5 mA, vref 0.8 V to top | at most 15 mV | 5.5 worst | 10.5 worst | 3.6 worst | schematic | B |
| comparator_offset, sigma of 30 samples | at most 5 mV | 3.93 | | | extracted | C |
| comparator_offset, sigma of 30 samples | at most 5 mV | 4.03 | | | schematic | B |
| iq_fast, no load | at most 1 mA | 1.214 | | | schematic plus Liberty estimate of the solver, **missed** | B |
| iq_eco, no load | at most 0.3 mA | 0.285 | | | schematic plus Liberty estimate of the solver | B |
| solver_bench, failures | 0 | 0 | | | RTL in Icarus | B |
| solver_reset, unknown outputs | 0 | 0 | | | RTL in Icarus | B |
| startup_overshoot (own row) | at most 60 mV | 35.4 | 14.9 | 53.5 | schematic | B |
| mode_change_droop (own row) | at most 80 mV | 16.0 | 12.9 | 26.5 | schematic | B |
| mode_change_settle_eco (own row) | at most 6 cycles | 0 | 0 | 0 | schematic | B |
| mode_change_settle_fast (own row) | at most 6 cycles | 0 | 0 | 7 | schematic, **missed** | B |
| update_clock_slow_cold (own row), clk_upd at ss and 1.08 V | at most 5 ns | | 4.79 at -40 C | | schematic | B |
| model_droop, model against transistors | at most 15 % | 0.88 | 3.98 | 2.06 | model and schematic | M |
| settle_mean, 16 phases (stretch) | at most 3.5 cycles | 3.88 | 4.69 | 6.81 | model, **missed** | M |
| ripple at 2 mA (stretch) | at most 20 mV | 20.5 | 0.0 | 24.0 | model, **missed** at typ and fast | M |
| flow rows | | not built | | | layout | |

Run M is `signoff sim signoff/ldo.toml model --corner CORNER`, one corner at a time. Run B is `signoff run signoff/ldo.toml -j 8` on the working tree of commit 55944fc. `.ci/run`
on a fresh clone of that commit, with an empty HOME, gave the same figures, ended
`SIGNOFF OPEN` for the regulator and `SIGNOFF PASS` for the bank, and took 1,119 s of wall
time on 8 cores. Run C is `signoff run signoff/comparator_bank.toml -j 6` on the
same tree, which ended `SIGNOFF PASS`: zero DRC errors, an LVS match, 2.02 pF of extracted
wiring, and the layout fault caught by LVS. A figure marked schematic comes from transistors
with estimated wire loads and the solver co-simulated from its RTL. The quiescent rows add
a Liberty estimate of the synthesized solver, from a gate-level replay of the recorded
inputs, to the transistor-level analog share (292 uA in fast mode, 126 uA in economy mode).

The comparator thresholds of the schematic bank with the clock running, from
`signoff sim signoff/ldo.toml thresholds --corner typ` on the final bank (weak-tail
comparator, 3.6 um2 input pair, 4 um vout string):

| Comparator | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| nominal (mV) | -64 | -32 | -16 | -6 | +6 | +16 | +32 | +64 |
| typ, 100 MHz | -60.9 | -29.9 | -14.4 | -4.9 | +7.6 | +17.6 | +32.6 | +61.6 |
| typ, 25 MHz | -57.4 | -27.5 | -12.5 | -2.5 | +9.5 | +19.5 | +33.5 | +61.5 |

The spread over five mismatch samples (seeds 1 to 5) was measured on an earlier bank (6.4 um2
input pair, 2 um vout string), with `signoff sim signoff/ldo.toml thresholds --corner typ
--samples 5`: sigma 2.3 to 5.0 mV over the eight thresholds. It has not been repeated on the
final bank.

| Nominal (mV) | -64 | -32 | -16 | -6 | +6 | +16 | +32 | +64 |
|---|---|---|---|---|---|---|---|---|
| mean | -62.2 | -30.2 | -16.1 | -3.7 | +7.3 | +15.5 | +31.5 | +63.2 |
| sigma | 2.3 | 3.2 | 4.3 | 3.3 | 3.9 | 3.5 | 4.6 | 5.0 |

The fast-mode step at typical (run B, plotted by `python3 -m ldo.measure step --png`):

![Fast-mode load steps at typical](doc/plots/step_fast_typ.png)

The drawn comparator bank (`make layout`, rendered with `layout/comparator_bank.py --png`):

![Comparator bank layout](doc/plots/comparator_bank.png)

What is not met yet, and every part not built yet, is listed in `signoff/pending`, which CI
prints after every sign-off run.

## Getting started

Two commands do all the set-up on a fresh machine. The first builds everything and runs the
main job, the fast-mode load step at the typical corner. It prints the droop, the settling
and the update delay, and writes a plot of vout to `build/step_fast_typ.png`:

```
make main
```

The second builds everything from source, runs the unit tests and then the whole sign-off:

```
make check
```

`.ci/run` calls `make check` after it has installed what the build needs.

## Sign-off

The project needs the `signoff` command of the machine. `make check` runs
`signoff run signoff/ldo.toml`, which simulates every bench of `signoff/ldo.toml` at the
typical, slow and fast corners of the locked limits (`signoff/ldo.limits.toml`, a copy that
is never edited) and holds each figure to the specification, and then
`signoff run signoff/comparator_bank.toml`, which checks the drawn comparator bank
(`make layout` writes `build/layout/comparator_bank.gds`) for DRC, LVS and its offset on the
extracted netlist, against its own locked limits. The last line of its output is
the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`, with its reason and best figure.

While you design, run one bench at one corner:

```
signoff sim signoff/ldo.toml step_fast --corner typ
```

`make model` prints the sampled-loop calculation and then runs the model bench at typical,
which measures the blocks, runs the model and compares it with the transistor step.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block |
| `rtl/` | the solver and its one-vector wrapper for d_cosim |
| `benches/` | ngspice decks, the co-simulation include and the generated G_S words |
| `ldo/` | Python: `measure` (waveform figures), `model` (the sampled loop), `model_bench` (the model's bench), `words` (G_S table), `quiescent` (quiescent-current bench), `startup` (start-up sweep), `logic` (solver bench commands) |
| `layout/` | the KLayout script that draws the comparator bank from the kit's PCells |
| `flow/` | synthesis, pre-layout STA, the delay-line windows from `signoff sim`, the solver's power from a replay (`power.tcl`) and the shim build for the co-simulation library |
| `tests/` | pytest and the Icarus solver testbench; `tests/cases` holds inputs written here |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, solver, model, start-up, mode-change and crossing notes, run times, design-failure notes and plots |

## Tools and packages

The build uses ngspice 45 with XSPICE d_cosim, Verilator through ngspice's vlnggen, Yosys
with read_slang, OpenSTA, Icarus Verilog and the Python of `$PYTHON_EXE` with its KLayout
module, all on the machine, and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages come from PyPI into `.venv` (`requirements.txt`). Raw
files are read with spicelib, which reads ngspice's binary raw format directly. vlnggen's
own shim sets and reads port bits with a 32-bit shift, which breaks ports wider than 32
bits, so the build compiles a copy with 64-bit shifts (see
`doc/failures/solver_cosim_shim.rst`).
