# picket-therm

Picket-therm is a ratiometric temperature-to-digital converter in SKY130, placed beside the pixel array of an image sensor so that dark-current correction follows the local temperature. A substrate pnp pair gives VBE and ΔVBE. Two voltage-to-current converters turn them into a PTAT current I_P = ΔVBE/R1 and a CTAT current I_C = VBE/R2. Two matched current-starved ring VCOs run on I_P and I_P + I_C, and a SystemVerilog counter counts temperature-VCO cycles over a fixed number of reference cycles. The code estimates mu = αΔVBE/(VBE + αΔVBE), in which the VCO gain, the resistor value and the supply cancel.

```
             +------+  ib1 ib2  +-----------------------------+
   en ------>| bias |---------->| opamp A1 + ptat_core        |-- I_P --> vco_t -> level_buffer --> fout_t
             +------+           |  M1 M2 M3, R1, N_T N_R      |-- I_P --+
                                +------^--------^-------------+         |
                                    e1 |     e2 |                       v
                                +------+--------+---+          I_P + I_C at ictl_r
                                | pnp_pair  10 : 80 |                   |
                                +------+------------+                   v
                                    e1 |   +------------------------+  vco_r -> level_buffer --> fout_r
                                       +-->| opamp A2 + ctat_core   |-- I_C --^
                                           |  follower M5, R2       |
                                           +------------------------+
   clk, en, trim[7:0], fout_t, fout_r --> picket_counter --> code[11:0], done
```

## Results

Every figure below is from the schematic, simulated by `signoff run signoff/picket_therm.toml` on a clean clone (the sign-off runs of 2026-12-23 on commit 7cde941 and its parent, whose benches differ only in the conversion deck). The conversion figures are from the later of the two. Rows that miss stay open in `signoff/pending` with their reasons. The table gives the worst corner of each row of the specification, and the datasheet gives the rest.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| error after one-point trim at 27 C, -20 to 85 C | ±3.0 C | 5.97 C | ff_hot (0.24 C at tt, 1.79 C at ss_cold) | missed |
| error before trim, 10 mismatch seeds a corner | ±15 C | 14.63 C | ss_cold, seed 5 | met |
| reading shift, 1.62 to 1.98 V at 27 C | 1.5 C | 6.44 C | tt | missed |
| conversion, 128-cycle window, against 128 mu | ±1 LSB | 0.59 LSB | ss_cold (0.29 at tt, 0.23 at ff_hot) | met |
| conversion at the typical corner | ±1 LSB | 0.29 LSB | tt | met |
| phase margin, PTAT loop | ≥ 55° | 79.5° | ff_hot, 85 C | met |
| phase margin, CTAT loop | ≥ 55° | 87.1° | ff_hot, 85 C | met |
| supply power during conversion (transistors only) | 340 uW | 98.0 uW | tt | met |
| start-up from enable, every current within 1 % | 40 us | 25.1 us | ss_cold, -20 C | met |
| model agreement, quantisation step (model) | 1.0 C, 0.15 C | | | not built yet |

The front end alone holds its current ratio within 4e-4 of the typical corner at every corner and moves it by at most 1.2e-4 across the supply range (`front_end_supply` bench). The misses come from the VCO pair, whose f0 reaches 3.2 % of f_R at ss_cold and whose gain ratio has a sigma of 2.05 %.

![error after trim](doc/trim_error.png)

## Use

Two commands cover normal work. Both build the counter image for co-simulation first.

| command | what it does |
|---|---|
| `make convert` | one conversion of the whole circuit at the typical corner, printing the code, mu and the reading |
| `make check` | the Python tests, then `signoff run` on each configuration in `signoff/` |

`make tables` sweeps the gm/ID and stage-delay tables that `make sizes` reads to print every block's sizes with their reasons. `scripts/fit_reading.py` fits the reading curve of `picket/reading_constants.py` at the typical corner.

## Tools

The project needs ngspice 45 (with XSPICE and d_cosim), Icarus Verilog 13, Python 3.11 with the packages of `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of the specification at the corners in `signoff/picket_therm.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints.

## Contents

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the analog top `picket_analog.sp` |
| `benches/` | ngspice decks, one per bench |
| `rtl/` | the counter in SystemVerilog |
| `picket/` | measurement, reading and post-processing in Python |
| `sizing/` | gm/ID and stage-delay decks, and the sizing scripts |
| `scripts/` | the reading-curve fit |
| `tests/` | pytest tests and the counter testbench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
