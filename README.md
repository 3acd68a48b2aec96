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

No figure is from an extracted layout yet, and no model exists yet. Each figure names the run
that made it.

| Row | Limit | typ | slow | fast | Kind | Run |
|---|---|---|---|---|---|---|
| droop_fast, 0.5 to 4.5 mA, 1 nF | at most 95 mV | 60.9 | 77.8 | 63.4 | schematic | step_fast, A |
| settle_fast, to 10 mV of final | at most 6 cycles | 11 | 7 | 12 | schematic, **missed** | step_fast, A |
| update_delay, edge to headers | at most 6 ns at slow | 3.65 | 4.67 | 3.04 | schematic | step_fast, A |
| droop_eco, 0.1 to 1 mA, 1 nF | at most 80 mV | 64.8 | 56.2 | 64.4 | schematic | step_eco, B |
| regulates, start from reset at 2 mA | at most 15 mV | 3.48 | 1.07 | 3.49 | schematic | startup, B |
| mean_error, 0.1 to 4.5 mA, vref 0.8 V to top | at most 15 mV | 11.1 worst | 9.0 worst | 10.2 worst | schematic | regulation, B |
| comparator_offset, sigma of 30 samples | at most 5 mV | 5.79 (29 samples) | | | schematic, **missed** | comparator_offset, B |
| iq_fast, no load | at most 1 mA | 0.876 | | | schematic plus Liberty estimate of the solver | quiescent, B |
| iq_eco, no load | at most 0.3 mA | 0.223 | | | schematic plus Liberty estimate of the solver | quiescent, B |
| solver_bench, failures | 0 | 0 of 220 checks | | | RTL in Icarus | solver_bench, B |
| solver_reset, unknown outputs | 0 | 0 | | | RTL in Icarus | solver_reset, B |
| model_droop and the stretch rows | | not built | | | model | |
| flow rows | | not built | | | layout | |

Run A is `signoff sim signoff/ldo.toml step_fast --corner CORNER` on the final step_fast deck.
Run B is `signoff run signoff/ldo.toml` as `.ci/run` runs it on a fresh clone of commit
a1e2564, with an empty HOME. It gave the same step_fast figures as run A, ended
`SIGNOFF OPEN` with every miss on the pending list, and took 57 minutes of wall time on
8 cores (3,407 s, of which the spec check took 2,604 s and the planted faults 461 s). A figure
marked schematic comes from transistors with estimated wire loads and the solver
co-simulated from its RTL. The quiescent rows add a Liberty estimate of the synthesized
solver, from a gate-level replay of the recorded inputs, to the transistor-level analog
share (241 uA in fast mode, 96 uA in economy mode), because a transistor-level replay of the
4,483-cell netlist runs at about 400 s per simulated ns.

The comparator thresholds of the bank, with the clock running (schematic; each row is
`signoff sim signoff/ldo.toml thresholds --corner CORNER` on the bank of commit a1e2564):

| Comparator | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| nominal (mV) | -64 | -32 | -16 | -6 | +6 | +16 | +32 | +64 |
| typ, 100 MHz | -62.7 | -31.2 | -16.2 | -6.2 | +6.8 | +16.8 | +32.8 | +63.3 |
| typ, 25 MHz | -62.7 | -31.7 | -16.7 | -6.7 | +6.3 | +15.5 | +32.3 | +62.8 |
| slow, 100 MHz | -61.3 | -30.3 | -15.3 | -5.8 | +6.2 | +16.2 | +31.7 | +62.7 |
| fast, 100 MHz | -64.0 | -32.0 | -16.5 | -6.5 | +7.0 | +17.5 | +33.5 | +64.0 |

The sweep resolves each threshold to 0.5 mV. At the slow corner and 25 MHz the +64 mV
comparator sets falsely near +35 mV, which is on the pending list.

The fast-mode step at typical (run A, plotted by `python3 -m ldo.measure step --png`):

![Fast-mode load steps at typical](doc/plots/step_fast_typ.png)

What is not met yet, and every part not built yet, is listed in `signoff/pending`, which CI
prints after every sign-off run. Note that a start from reset overshoots to about 1.08 V at
typical before it settles, because the first corrections saturate the header count, and
that at light load the output rests 10 to 15 mV below vref at typical.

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
is never edited) and holds each figure to the specification. The last line of its output is
the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`, with its reason and best figure.

While you design, run one bench at one corner:

```
signoff sim signoff/ldo.toml step_fast --corner typ
```

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block |
| `rtl/` | the solver and its one-vector wrapper for d_cosim |
| `benches/` | ngspice decks, the co-simulation include and the generated G_S words |
| `ldo/` | Python: `measure` (waveform figures), `spice` (corner runs outside sign-off), `words` (G_S table), `quiescent` (quiescent-current bench) |
| `flow/` | synthesis, pre-layout STA, the solver's power from a replay (`power.tcl`) and the shim build for the co-simulation library |
| `tests/` | pytest and the Icarus solver testbench; `tests/cases` holds inputs written here |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, solver note, run times and design-failure notes |

## Tools and packages

The build uses ngspice 45 with XSPICE d_cosim, Verilator through ngspice's vlnggen, Yosys
with read_slang, OpenSTA and Icarus Verilog, all on the machine, and the IHP SG13G2 kit
under `$PDK_ROOT`. Python packages come from PyPI into `.venv` (`requirements.txt`). Raw
files are read with spicelib, which reads ngspice's binary raw format directly. vlnggen's
own shim sets and reads port bits with a 32-bit shift, which breaks ports wider than 32
bits, so the build compiles a copy with 64-bit shifts (see
`doc/failures/solver_cosim_shim.rst`).
