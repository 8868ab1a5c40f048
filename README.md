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

The sensor rows below run on the extracted core, with the pnp pair, the bias and the level buffers from their schematics, and were simulated by `signoff run signoff/picket_therm.toml` on 2026-12-23. The start-up row comes from `signoff sim signoff/picket_therm.toml startup --corner tt,ss_cold,ff_hot` with the final start-up deck, and the core rows from `signoff run signoff/picket_core.toml` on the same day (SIGNOFF PASS). Rows that miss stay open in `signoff/pending` with their reasons. The datasheet (`doc/datasheet.rst`) gives every corner, the crossing runs and the run times.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| error after one-point trim at 27 C, -20 to 85 C | ±3.0 C | 2.39 C | ss_cold (0.07 C at tt, 0.98 C at ff_hot) | met |
| error before trim, 10 mismatch seeds a corner | ±15 C | 11.57 C | ss_cold | met |
| reading shift, 1.62 to 1.98 V at 27 C | 1.5 C | 0.14 C | tt and ss_cold | met |
| conversion, 128-cycle window, against 128 mu | ±1 LSB | 0.59 LSB | ff_hot (0.40 at tt, 0.22 at ss_cold) | met |
| conversion at the typical corner | ±1 LSB | 0.40 LSB | tt | met |
| phase margin, PTAT loop | ≥ 55° | 79.0° | ff_hot, 85 C | met |
| phase margin, CTAT loop | ≥ 55° | 85.0° | ff_hot, 85 C | met |
| supply power during conversion (transistors only) | 340 uW | 139.3 uW | tt | met |
| start-up from enable, every current within 1 % | 40 us | 39.3 us | ss_cold, -20 C | met |
| error after trim for each of 10 mismatch seeds (own row) | ±3.0 C | 4.87 C | ss_cold, sample 4 | missed |
| VCO f0/f at 1 uA (schematic ring) | 0.001 | 0.069 | ss_cold, 27 C | missed |
| drawn core: DRC (KLayout, Magic) and LVS (netgen) | 0 errors, match | 0, match | 314 x 730 um | met (layout) |
| drawn core: worse converter loop's phase margin | ≥ 55° | 79.8° | ff_hot, 85 C | met (extracted) |
| model agreement, quantisation step (model) | 1.0 C, 0.15 C | | | not built yet |

![error after trim](doc/trim_error.png)

## Use

Two commands cover normal work. Both build the counter image for co-simulation first.

| command | what it does |
|---|---|
| `make convert` | one conversion of the whole circuit at the typical corner, printing the code, mu and the reading (about 7 minutes on one core, with nothing printed until it ends) |
| `make check` | the Python tests, the core's GDS, then `signoff run` on each configuration in `signoff/` |

`make gds` draws the core from `layout/core.py`, and `make crossings` and `make pulling` run the recorded benches that CI does not. `make tables` sweeps the gm/ID and stage-delay tables that `make sizes` reads to print every block's sizes with their reasons. `scripts/fit_reading.py` fits the reading curve of `picket/reading_constants.py` at the typical corner.

## Tools

The project needs ngspice 45 (with XSPICE and d_cosim), Icarus Verilog 13, Magic, Netgen and KLayout, Python 3.11 with the packages of `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of the specification at the corners in `signoff/picket_therm.limits.toml`, and the drawn core's DRC, LVS and extracted phase margin in `signoff/picket_core.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints.

## Contents

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, the drawn core `picket_core.sp` and the analog top `picket_analog.sp` |
| `layout/` | the gdstk script that draws the core from the kit's device generators |
| `benches/` | ngspice decks, one per bench |
| `rtl/` | the counter in SystemVerilog |
| `picket/` | measurement, reading and post-processing in Python |
| `sizing/` | gm/ID and stage-delay decks, and the sizing scripts |
| `scripts/` | the reading-curve fit, the crossing runs, the run-time listing and the plots |
| `tests/` | pytest tests, the counter testbench and the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
