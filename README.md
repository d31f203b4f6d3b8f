# islandretentionram

islandretentionram is a 256-bit (32 words of 8 bits) drowsy retention SRAM macro in SKY130 for the
sleep state of a low-power radio SoC. It holds link state and packet descriptors while the SoC
sleeps. A row that is not being accessed drops from the 1.8 V rail to a generated retention rail
VRET and keeps its data. A request to a sleeping row stalls for one cycle while its rail is raised,
and is performed at the next clock edge. The macro runs at 100 MHz from 1.62 V to 1.98 V and from
0 °C to 70 °C.

```
VREF 1.2 V -> res_xhigh_po divider -> tap mux <- LEVEL
                                         |
                       5T OTA -> nfet_01v8_lvt follower --+--> VRET   bias sink
                         ^----------- feedback -----------+
         V_L + 30 mV tap -> discharger 5T OTA -> nfet discharger (VRET -> VSS)

CLK RST_N CE WE ADDR DIN SLEEP DROWSY_EN
  -> drowsy controller (SystemVerilog, d_cosim) -> AWAKE[15:0] -> rail switch -> VDDR[i] = VDD or VRET
                                                -> ROWSEL[15:0] -> wordline driver (with WLEN)
CLK -> timing (PRE_N WLEN SAE WEN, replica bitline)
16 rows x 16 6T cells -> 8 column slices: precharge, 2:1 mux, StrongARM sense amplifier, write driver -> DOUT[7:0]
```

Every analog block is a hand-written SPICE subcircuit in `netlist/` on the kit's devices. The
regular levels (`row`, `array`, `macro`) are typed out by `scripts/gen_array.py`, and the
whole-macro decks by `benches/stimulus.py`. The controller is `rtl/drowsy_ctrl.sv`, simulated in
ngspice through d_cosim and Icarus, with every output driven through a kit
`sky130_fd_sc_hd__buf_2`.

## Results

Figures from the schematic (estimated wire loads, no extracted layout), from the
clean-clone CI run of commit 67b0d95 on 2026-12-24 (`.ci/run`, whose `signoff run` ended SIGNOFF OPEN);
the worst corner of those the row holds. Unmet and unbuilt rows stand in `signoff/pending`.

| row | limit | figure | where | status |
|---|---|---|---|---|
| function_typical, function_corners | 0 bit errors | 0 at every corner | tt, ss_cold, ff_hot, sf_hot, fs_hot | met |
| retention_errors | 0 bit errors after 40 us asleep at each level | 0 at every corner | all five | met |
| retention_rail | at most 20 mV from the level | 4.33 mV | sf_hot | met |
| retention_wake | at most 20 ns | 13.19 ns | ss_cold | met |
| sa_offset_sigma | at most 10 mV | 4.46 mV, 30 samples | tt | met |
| sa_offset_systematic | at most 2 mV (extracted slice) | 0.088 mV on the schematic slice | ss_cold | met on the schematic; extracted not run |
| hold_snm | at least 60 mV, 40 cells a corner | 44.9 mV (58.8 mV at fs_hot; 139.8 mV at tt) | ss_cold | unmet: V_L is a first guess |
| read_access | at most 5 ns (extracted periphery) | 3.18 ns on the schematic | ss_cold | met on the schematic; extracted not run |
| leakage_ratio | at most 30 % | 0.59 % (array 4.55 nW drowsy against 772 nW at 1.8 V, bitline current counted in both) | ff_hot, 1.8 V | met |
| bitline_leakage | reported | 4.26 nW | ff_hot, 1.8 V | reported |
| standby_current | at most 600 nA | 314.3 nA (VREF 69.9 nA of it) | tt | met |
| generator_stability | at least 60 degrees | 70.5 degrees (main loop, 0 to 16 drowsy rows) | fs_hot | met |
| generator_startup | at most 200 us | 99.3 us | ss_cold | met |
| aging_snm (stretch) | at least 0 mV | 35.4 mV | sf_hot | met |
| model_agreement, logic_bench, logic_reset, flow rows | see the specification | not built yet | | listed |

Beside the rows: VRET stays between 443.0 and 615.2 mV in the function and retention benches at
every corner; the overshoot discharger's own loop has 6.2 degrees of margin at ss_cold and 9.0 at
fs_hot (open, no row judges it). `make dumps` at tt (`doc/runs/dumps_tt.txt`) meets the plan's
budgets for one drop, a 16-row burst, SLEEP from active mode, DROWSY_EN 0 to 1 and LEVEL 1 to 0
asleep; under 50 us of row changes every 20 ns VRET rises 62.4 mV above the level, over the plan's
60 mV. CPU times and the whole run's time are in `doc/cpu_time.rst`.

## Getting started

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog,
Python 3 with numpy and pytest, and `signoff`, the project's sign-off command (`signoff help`).
Two commands do all of the work on a fresh machine:

| command | what it does |
|---|---|
| `make demo` | builds the controller and runs the whole macro at typical: writes, drowsy wakes, two sleeps at both retention levels and read-back, printing its figures |
| `make test` | what CI runs: generated files against their generators, pytest, the controller testbench, `signoff run` on each configuration in `signoff/`, then `signoff/pending` |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, which lists every unmet row and
every part not built yet with its reason.

Other targets: `make dumps` (VRET under row dumps at typical), `make generated` (types the
generated netlists and decks out again).

## Layout of the project

| folder | contents |
|---|---|
| `netlist/` | one block a file, and the generated levels |
| `rtl/` | the drowsy controller, its d_cosim wrapper and its testbench |
| `benches/` | the ngspice decks of the signed rows, their post scripts, `dev/` design benches |
| `measure/` | hold SNM, offset bisection, wake read timing and waveform reading, with tests |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | datasheet, design review, design notes, CPU times and recorded runs |
