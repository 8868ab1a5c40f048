# picket-therm

Picket-therm is a ratiometric temperature-to-digital converter in SKY130, placed beside the pixel array of an image sensor so that dark-current correction follows the local temperature. A substrate pnp pair gives VBE and ΔVBE. Two voltage-to-current converters turn them into a PTAT current I_P = ΔVBE/R1 and a CTAT current I_C = VBE/R2. Two matched current-starved ring VCOs run on I_P and on half of I_P + I_C, so that both run at one rate at 27 C, and a SystemVerilog counter counts temperature-VCO cycles over a fixed number of reference cycles and halves the count. The code estimates mu = αΔVBE/(VBE + αΔVBE), in which the VCO gain, the resistor value and the supply cancel.

```
             +------+  ib1 ib2  +-----------------------------+
   en ------>| bias |---------->| opamp A1 + ptat_core        |-- I_P --> vco_t -> level_buffer --> fout_t
             +------+           |  M1 M2 M3, R1, N_T N_R      |-- I_P --+
                                +------^--------^-------------+         |
                                    e1 |     e2 |                       v
                                +------+--------+---+          I_P + I_C at ictl_r, half into ictl_split
                                | pnp_pair  10 : 80 |                   |
                                +------+------------+                   v
                                    e1 |   +------------------------+  vco_r -> level_buffer --> fout_r
                                       +-->| opamp A2 + ctat_core   |-- I_C --^
                                           |  follower M5, R2       |
                                           +------------------------+
   picket_core (drawn): both op-amps, ptat_core, ctat_core, vco_t, vco_r, ictl_split
   clk, en, trim[7:0], fout_t, fout_r --> picket_counter --> code[11:0], done
```

## Results

The sensor rows below run on the extracted core, with the pnp pair, the bias and the level buffers from their schematics. The model rows run the real-number VCO model on parameters that the same bench takes from the extracted core at each corner, and the logic rows run the counter on the model and through the stock OpenROAD flow. Every figure is from one clean-clone CI run of commit 1dae240 on 2026-12-25, in which `signoff run signoff/picket_therm.toml` ended SIGNOFF OPEN (every failure listed in `signoff/pending`) and `signoff run signoff/picket_core.toml` ended SIGNOFF PASS. The datasheet (`doc/datasheet.rst`) gives every corner, the crossing runs and the run times.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| error after one-point trim at 27 C, -20 to 85 C | ±3.0 C | 2.30 C | ss_cold (0.10 C at tt, 1.27 C at ff_hot) | met |
| error before trim, 10 mismatch seeds a corner | ±15 C | 8.50 C | ff_hot, sample 5 | met |
| reading shift, 1.62 to 1.98 V at 27 C | 1.5 C | 0.13 C | ss_cold | met |
| conversion, 128-cycle window, against 128 mu | ±1 LSB | 0.40 LSB | tt (0.18 at ss_cold, 0.04 at ff_hot) | met |
| conversion at the typical corner | ±1 LSB | 0.40 LSB | tt | met |
| phase margin, PTAT loop | ≥ 55° | 79.0° | ff_hot, 85 C | met |
| phase margin, CTAT loop | ≥ 55° | 85.0° | ff_hot, 85 C | met |
| supply power during conversion (transistors only) | 340 uW | 139.6 uW | tt, with 50.7 uW of logic from the flow beside it | met |
| start-up from enable after a 2 us low, every current within 1 % | 40 us | 19.4 us | ss_cold, 85 C | met |
| start-up from enable after power-up (own row) | 40 us | 20.1 us | ss_cold, 85 C | met |
| start-up from a 20 us supply ramp (own row) | 40 us | 15.5 us | ss_cold, -20 C | met |
| model against the extracted transistors (model) | 1.0 C | 0.17 C | ff_hot, 70 C (0.12 C at tt, 0.14 C at ss_cold) | met |
| quantisation step, 4096 window (model, stretch) | 0.15 C | 0.162 C | ss_cold (0.152 C at tt) | missed |
| counter bench on the model, reset test in Icarus | 0 failures, 0 unknown | 0, 0 | | met |
| counter through OpenROAD: violations, setup, hold slack | 0, ≥ 0, ≥ 0 ns | 0, 72.1 ns, 0.20 ns | slow and fast, 5 % derate | met |
| error after trim for each of 10 mismatch seeds (own row) | ±3.0 C | 3.53 C | ss_cold, sample 10 (3.08 C at ff_hot) | missed |
| VCO f0/f at 1 uA (schematic ring, own row) | 0.001 | 0.060 | ss_cold, -20 C | missed |
| drawn core: DRC (KLayout, Magic) and LVS (netgen) | 0 errors, match | 0, match | 320 x 730 um | met (layout) |
| drawn core: worse converter loop's phase margin | ≥ 55° | 79.0° | ff_hot, 85 C | met (extracted) |
| drawn core: reference ring rate, loops closed (own rows) | 2.8 to 6 MHz | 3.37 to 4.26 MHz | ss_cold to ff_hot | met (extracted) |
| planted faults (two in circuits, two in the layout, one in the counter) | caught | 5 of 5 | | met |
| CI run time | 30 minutes | 85 minutes | this machine, 8 cores | missed |

![error after trim](doc/trim_error.png)

## Set-up

On a design machine with the tools listed under Tools, two commands are enough. `make convert` runs one conversion on the model, and `make test` passes the Python tests in about five minutes. Each installs the packages of `requirements.txt` with pip first, once, and records the install in `build/requirements.stamp`. CI runs `make check`, the whole sign-off, through `.ci/run`.

## Use

The first command runs one 4096-cycle conversion of the counter on the VCO model, in about a second, at the temperature and corner given (27 C and tt by default). It prints the code, the reading, and the trim that a one-point trim at 27 C would set. `tests/test_readme.py` runs it as written here.

```sh
make convert TEMPERATURE=60 CORNER=ss_cold
```

| command | what it does |
|---|---|
| `make convert` | one conversion on the model (`TEMPERATURE` in C, `CORNER` = tt, ss_cold or ff_hot) |
| `make test` | the Python tests alone, in about five minutes |
| `make check` | the core's GDS, then the Python tests and `signoff run` on each configuration in `signoff/`, side by side; this is the command that CI runs |
| `make convert-transistors` | one conversion of the whole circuit on the extracted core at tt with a 128-cycle window and the product's clock, enable and 512-cycle settle, printing its progress as it goes (about 40 minutes on one core) |
| `make model-sweep`, `make trim-search` | the model at 1 C steps from -20 to 85 C at each corner, and every trim code at 27 C, written to `doc/` |
| `make model-parameters` | the model bench at the three corners, copied to `model/parameters/` |
| `make flow` | the counter through the stock OpenROAD flow on sky130_fd_sc_hd |
| `make noise` | the reading's noise, an estimate from `.noise` |

`make gds` draws the core from `layout/core.py`, and `make crossings` and `make pulling` run the recorded benches that CI does not. `make tables` sweeps the gm/ID and stage-delay tables that `make sizes` reads to print every block's sizes with their reasons. `scripts/fit_reading.py` fits the reading curve of `picket/reading_constants.py` at the typical corner.

## Tools

The project needs ngspice 45 (with XSPICE and d_cosim), Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD 26Q2 and Yosys 0.69, Python 3.11 with the packages of `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of the specification at the corners in `signoff/picket_therm.limits.toml`, and the drawn core's DRC, LVS and extracted phase margin in `signoff/picket_core.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints. `.ci/run` installs what it needs and calls `make check`.

## Contents

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, the drawn core `picket_core.sp` and the analog top `picket_analog.sp` |
| `layout/` | the gdstk script that draws the core from the kit's device generators |
| `benches/` | ngspice decks, one per bench, the model bench's deck templates and the counter's Icarus benches |
| `rtl/` | the counter in SystemVerilog |
| `model/` | the real-number VCO model, its conversion top and its parameters at each corner |
| `flow/` | the OpenROAD flow script of the counter, its configuration and constraints |
| `picket/` | measurement, reading, the model bench and the readers of the logic and flow runs, in Python |
| `sizing/` | gm/ID and stage-delay decks, and the sizing scripts |
| `scripts/` | the reading-curve fit, the crossing runs, the run-time listing, the plots, the noise estimate and the transistor conversion |
| `tests/` | pytest tests, the counter testbench and the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
