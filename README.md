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

## Results

The table holds every row of the sign-off with its worst figure at each corner, its kind and
its verdict. droop_fast and droop_eco are the worst of the step bench's three steps, each from
a settled output; a step that lands while vout still bleeds the overshoot of a release droops
more. mean_error is missed at the fast process with vin 1.08 V and 125 C, where vout sits 12 to
18 mV below vref (signoff/pending, crossings); the table's corners do not include that
crossing. The table is written here and into the scribe-rail datasheet by `make datasheet`
(`python3 -m ldo.datasheet`) from the last sign-off runs in `build/signoff/`. The corners are
typical (tt, 1.2 V, 25 C), slow (ss, 1.08 V, 125 C, worst-case passives) and fast (ff, 1.32 V,
-40 C, best-case passives). The kind says where a figure comes from: the sampled-loop model,
the schematic, the extracted bank alone, the extracted bank with every other block from its
schematic and the solver co-simulated from its RTL with the routed netlist's en delay, the
routed solver, or the solver's RTL. The quiescent rows add the routed solver's Liberty power,
from a replay of the co-simulated solver's own input events with the flow's SPEF, to the
transistor-level analog share. The datasheet (Performance) names the run behind the table.

<!-- results begin -->
<!-- Written by make datasheet from the last sign-off runs. -->

| Row | Limit | typ | slow | fast | Kind | Status | Configuration |
|---|---|---|---|---|---|---|---|
| droop_fast | at most 95 mV | 56.6 | 65.9 | 55.9 | extracted bank, other blocks schematic | met on the schematic | regulator |
| droop_eco | at most 80 mV | 49.4 | 63.0 | 50.4 | extracted bank, other blocks schematic | met on the schematic | regulator |
| settle_fast | at most 6 cycles | 8 | 5 | 7 | extracted bank, other blocks schematic | missed on the schematic | regulator |
| update_delay | at most 6 ns |  | 5.88 |  | extracted bank, other blocks schematic | met on the schematic | regulator |
| regulates_typical | at most 15 mV | 2.64 |  |  | extracted bank, other blocks schematic | met on the schematic | regulator |
| regulates | at most 15 mV | 2.64 | 5.05 | 7.45 | extracted bank, other blocks schematic | met on the schematic | regulator |
| mean_error | at most 15 mV | 9.24 | 6.08 | 10.3 | extracted bank, other blocks schematic | met on the schematic | regulator |
| comparator_offset | at most 5 mV | 4.91 |  |  | extracted bank, other blocks schematic | met on the schematic | regulator |
| iq_fast | at most 1 mA | 0.959 |  |  | extracted bank, other blocks schematic | met on the schematic | regulator |
| iq_eco | at most 0.3 mA | 0.277 |  |  | extracted bank, other blocks schematic | met on the schematic | regulator |
| model_droop | at most 15 % | 0.87 | 0.902 | 2.89 | model | met on the schematic | regulator |
| settle_mean | at most 3.5 cycles | 4.88 | 4.88 | 14.4 | model | missed on the schematic (stretch) | regulator |
| ripple | at most 20 mV | 21.5 | 0.00846 | 25.7 | model | missed on the schematic (stretch) | regulator |
| solver_bench | at most 0 | 0 |  |  | RTL | met | regulator |
| solver_reset | at most 0 | 0 |  |  | RTL | met | regulator |
| flow_violations | at most 0 | 0 |  |  | routed solver | met | regulator |
| flow_setup_slack | at least 0 ns | 0.119 |  |  | routed solver | met | regulator |
| flow_hold_slack | at least 0 ns | 0.087 |  |  | routed solver | met | regulator |
| flow_derate | at least 5 % | 5 |  |  | routed solver | met | regulator |
| update_delay_slow_cold | at most 5.7 ns |  | 6.01 |  | extracted bank, other blocks schematic | missed on the schematic | regulator |
| release_error | at most 15 mV | 7.99 | 4.13 | 4.12 | extracted bank, other blocks schematic | met on the schematic | regulator |
| transistor_ripple | at most 20 mV | 14.4 | 6.45 | 11.4 | extracted bank, other blocks schematic | met on the schematic | regulator |
| mode_change_droop | at most 80 mV | 9.15 | 6.25 | 14.8 | extracted bank, other blocks schematic | met on the schematic | regulator |
| mode_change_settle_eco | at most 6 cycles | 0 | 0 | 12.0 | extracted bank, other blocks schematic | missed on the schematic | regulator |
| mode_change_settle_fast | at most 6 cycles | 8 | 0 | 5 | extracted bank, other blocks schematic | missed on the schematic | regulator |
| startup_overshoot | at most 60 mV | 45.1 | 22.7 | 57.6 | extracted bank, other blocks schematic | met on the schematic | regulator |
| update_path_error | at most 0.1 ns | 0.0786 | 0.0564 | 0.0499 | extracted bank, other blocks schematic | met on the schematic | regulator |
| update_clock_slow_cold | at most 5 ns |  | 4.16 |  | schematic | met on the schematic | regulator |
| measurement_tests | at most 0 tests | 0 |  |  | measurement code | met | regulator |
| comparator_offset | at most 5 mV | 4.91 |  |  | extracted | met | bank |

<!-- results end -->

What is not met yet, and every part not built yet, is listed in `signoff/pending`, which CI
prints after every sign-off run.

The fast-mode steps at the three corners (`make datasheet`, from the last sign-off run):

![Fast-mode load steps](doc/plots/step_fast_corners.png)

The drawn comparator bank (`make layout`, rendered with `layout/comparator_bank.py --png`):

![Comparator bank layout](doc/plots/comparator_bank.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | supply | input rail, 1.08 to 1.32 V; also supplies the comparators, delay line, header drivers and solver |
| vss | ground | |
| vout | output | regulated output, sensed at the load domain node |
| vref | input | reference, 0.8 V to the lesser of 1.0 V and vin - 0.15 V; draws at most 25 uA at typical and 28 uA with bcs resistors |
| clk | input | 100 MHz in fast mode, 25 MHz in economy mode, 50 % duty |
| rst_n | input | asynchronous reset, active low: every header off, solver history cleared, then a soft start |
| fast | input | 1 selects fast mode, 0 economy mode; registered at clk_upd and in effect one cycle later |
| gs_fast[9:0], gs_eco[9:0] | input | G_S = C_L/(I_D T) for each mode, in header units per volt, LSB 1; hold still while the solver runs |
| ld_en | input | loop-delay term on (1, normal use) or off (0, ablation runs only) |

The gain word of a mode assumes that mode's clock period, so the order of a mode change matters.
To enter fast mode, raise clk to 100 MHz first and set fast one or more cycles later. To enter
economy mode, clear fast first and lower clk to 25 MHz one or more cycles later. In the other
order the fast word is applied to 40 ns cycles, four times the intended gain, and the loop
oscillates until the clock changes.

## Comparator thresholds

The comparators read vout through a ladder of two 40.2 kOhm rppd strings, one from vout and one
from vref, and a twin of each string with both ends on the other pin. A negative threshold is a
tap of the vref string against a tap of its twin on vout, and a positive one a tap of the vout
string against a tap of its twin on vref, so every threshold is a ratio within one string and
both inputs of a comparator see the same network. The slowest input follows a vout step with a
time constant of 0.86 ns at the slow corner on the extracted bank
(`signoff sim signoff/ldo.toml ladder_lag --corner slow`, the ladder-lag failure note has
all eight at each corner).

The thresholds of the extracted bank with the clock running come from `signoff sim
signoff/ldo.toml thresholds --corner CORNER --at vref_v=LEVEL`, and at the slow corner's
vref_top of 0.93 V from `make common-mode` (corner slow_108, which is the slow corner at 0.93
V). Each cell gives the first latch set and the held decision, the level from which the latch
stays set. The latch sets briefly 2 to 6.5 mV below the held decision (the note on the
threshold offset of the twin-string bank). These are the bank's thresholds, not the loop's. A
comparator near its threshold pulls both of its outputs low, and its NAND latch holds q and
qb both at 1 until the losing side clears it, which on the drawn bank can end after clk_cmp (0.24
ns after it at typical, in the run of the note on the economy quiescent current on the drawn
bank). The solver then reads that comparator as above its threshold. So the thresholds that the
loop acts on lie below the held decisions, by an amount that moves with process, supply and
temperature, and no bench of the project measures them at clk_cmp.
At vref 0.9 V and typical, the first sets are -59.5, -31.5, -15.5, -4.5, +7.5, +16.5, +31.5
and +61.5 mV at 100 MHz. The nominal thresholds scale with vref from -64, -32, -16, -6, +6,
+16, +32 and +64 mV at 0.9 V, to -56.9 ... +56.9 mV at 0.8 V and -71.1 ... +71.1 mV at 1.0 V.

At vref 0.8 V, first set / held, mV:

| Corner, clock | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| typ, 100 MHz | -52.6 / -50.1 | -27.1 / -24.6 | -13.1 / -10.6 | -3.1 / -0.6 | +7.9 / +10.4 | +15.9 / +18.4 | +28.9 / +31.9 | +55.4 / +58.4 |
| typ, 25 MHz | -52.6 / -50.6 | -27.6 / -24.6 | -13.6 / -10.6 | -3.6 / -0.6 | +7.4 / +10.4 | +15.4 / +18.4 | +29.4 / +31.4 | +55.4 / +58.4 |
| slow, 100 MHz | -53.2 / -50.7 | -27.7 / -24.7 | -13.7 / -10.7 | -3.7 / -1.2 | +6.8 / +9.8 | +14.8 / +17.8 | +27.8 / +30.8 | +54.3 / +57.8 |
| slow, 25 MHz | -53.7 / -50.7 | -27.7 / -24.7 | -13.7 / -10.7 | -3.7 / -0.7 | +6.3 / +9.3 | +14.3 / +17.3 | +28.3 / +31.3 | +54.3 / +57.3 |
| fast, 100 MHz | -53.0 / -49.5 | -28.0 / -24.5 | -14.0 / -10.5 | -3.5 / +0.0 | +7.5 / +11.0 | +15.5 / +19.5 | +29.0 / +32.5 | +55.5 / +59.5 |
| fast, 25 MHz | -52.4 / -49.4 | -28.4 / -24.4 | -13.4 / -10.4 | -3.4 / -0.4 | +7.6 / +11.6 | +15.6 / +19.6 | +28.6 / +32.6 | +55.6 / +59.6 |

At vref_top (1.0 V at typical and fast, 0.93 V at slow), first set / held, mV:

| Corner, clock | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| typ, 100 MHz | -67.3 / -63.3 | -36.8 / -31.8 | -19.3 / -14.3 | -6.8 / -1.8 | +6.7 / +11.7 | +16.2 / +21.7 | +33.2 / +38.7 | +67.2 / +72.2 |
| typ, 25 MHz | -67.3 / -63.3 | -36.3 / -32.3 | -19.3 / -14.3 | -7.3 / -2.3 | +6.7 / +11.7 | +16.7 / +21.7 | +32.7 / +38.7 | +66.7 / +72.7 |
| slow, 100 MHz | -63.0 / -59.5 | -33.5 / -29.5 | -17.5 / -13.0 | -6.0 / -2.0 | +6.5 / +10.5 | +15.0 / +20.0 | +30.5 / +35.5 | +61.5 / +66.5 |
| slow, 25 MHz | -63.5 / -59.5 | -33.5 / -29.5 | -17.5 / -12.5 | -5.5 / -1.5 | +6.5 / +10.5 | +15.5 / +19.5 | +30.5 / +35.5 | +61.5 / +66.5 |
| fast, 100 MHz | -67.2 / -62.7 | -37.2 / -31.7 | -19.7 / -13.7 | -6.7 / -1.2 | +6.8 / +12.8 | +16.8 / +22.8 | +33.3 / +39.8 | +67.3 / +73.3 |
| fast, 25 MHz | -67.2 / -62.2 | -37.2 / -32.2 | -19.2 / -14.2 | -7.2 / -1.2 | +6.8 / +12.8 | +16.8 / +22.8 | +33.8 / +39.8 | +66.8 / +73.8 |

The vref pin takes 24.5, 19.9 and 27.7 uA at vref_top at typical, slow and fast, and 19.7, 17.3
and 22.2 uA at 0.8 V (the same runs, figure vref_pin_ua, the 100 MHz section).

The offset of comparator 4 over 30 fixed-seed mismatch samples of the extracted bank is
4.94 mV sigma, with a mean of +4.6 mV (`signoff run signoff/comparator_bank.toml`).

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
is never edited) and holds each figure to the specification. Beside it runs
`signoff run signoff/comparator_bank.toml`, which checks the drawn comparator bank
(`make layout` writes `build/layout/comparator_bank.gds`) for DRC, LVS and its offset on the
extracted netlist, against its own locked limits. The bank's run starts as soon as its layout
is drawn, while the solver is built, and its output is printed from `build/signoff_bank.log`
after the regulator's. `make signoff` runs the two side by side in the same way. The last line
of each output is its verdict, and the target fails if either run fails. Only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, with its reason and best figure.

While you design, run one bench at one corner:

```
export PATH=$PWD/.venv/bin:$PATH
signoff sim signoff/ldo.toml step_fast --corner typ
```

The benches' post scripts and the command benches read raw files with the packages in
`.venv`, so put `.venv/bin` first on PATH (make does this for its own targets). With the
system Python a bench fails only after its last simulation.

The loop's margins are two more make targets, both outside CI. `make margins` prints the
sampled-loop calculation's settling and ripple over 20 drawn sets of comparator offsets, then
over vref and the decoupling. `make mismatch-step` runs the fast-mode step with three fixed-seed
mismatch samples at typical and slow.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block |
| `rtl/` | the solver and its one-vector wrapper for d_cosim |
| `benches/` | ngspice decks, the co-simulation include and the generated G_S words |
| `ldo/` | Python: `measure` (waveform figures), `model` (the sampled loop), `model_bench` (the model bench), `margins` (the loop under comparator offsets and over the output range), `words` (G_S table), `quiescent` (quiescent-current bench), `startup` (start-up sweep), `whole` (step table and ablation), `latency` (latency table), `datasheet` (datasheet and results table), `runs` (rows and results of signoff sim runs), `logic` (solver bench commands), `flow` (the solver_flow bench's figures) |
| `layout/` | the KLayout script that draws the comparator bank from the kit's PCells |
| `flow/` | synthesis, the stock OpenROAD flow's script and settings (`flow.sh`, `config.mk`, `flow.sdc`), pre-layout and routed STA, the delay-line windows from `signoff sim`, the solver's power from a replay of the routed netlist (`power.tcl`) and the shim build for the co-simulation library |
| `tests/` | pytest and the Icarus solver testbench; `tests/cases` holds inputs written here |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, solver, latency, model, start-up, mode-change and crossing notes, run times, design-failure notes and plots |

## Tools and packages

The build uses ngspice 45 with XSPICE d_cosim, Verilator through ngspice's vlnggen, Yosys
with read_slang, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout,
Icarus Verilog and the Python of `$PYTHON_EXE` with its KLayout module, all on the machine, and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages come from PyPI into `.venv` (`requirements.txt`). Raw
files are read with spicelib, which reads ngspice's binary raw format directly. vlnggen's
own shim sets and reads port bits with a 32-bit shift, which breaks ports wider than 32
bits, so the build compiles a copy with 64-bit shifts (see
`doc/failures/solver_cosim_shim.rst`).
