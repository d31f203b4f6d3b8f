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
         V_L + 30 mV tap -> discharger 5T OTA (error-driven boost, current limit) -> nfet discharger (VRET -> VSS)

CLK RST_N CE WE ADDR DIN SLEEP DROWSY_EN RET_EN
  -> drowsy controller (SystemVerilog, d_cosim) -> AWAKE[15:0] -> rail switch -> VDDR[i] = VDD or VRET
                                                -> ROWSEL[15:0] -> wordline driver (with WLEN)
                                                -> GEN_ON -> generator power-down
                                                -> VDDP_EN, ISO -> periphery header and pull-down, clamps
CLK -> timing (PRE_N WLEN SAE WEN, replica bitline), on VDDP
16 rows x 16 6T cells -> 8 column slices: precharge, 2:1 mux, StrongARM sense amplifier, write driver,
                         output latch and DOUT driver on VDD -> DOUT[7:0]
```

Every analog block is a hand-written SPICE subcircuit in `netlist/` on the kit's devices. The
regular levels (`row`, `array`, `macro`) are typed out by `scripts/gen_array.py`, and the
whole-macro decks by `benches/stimulus.py`. The controller is `rtl/drowsy_ctrl.sv`, simulated in
ngspice through d_cosim and Icarus, with every output driven through a kit
`sky130_fd_sc_hd__buf_2`.

## Results

Figures from the clean-clone CI run of commit a83cae8 on 2026-12-25 (`.ci/run`, 36 min 58 s on 8
cores, 233.4 CPU minutes of user and system time), the worst corner of those the row holds.
`signoff run` ended SIGNOFF PASS for both `signoff/column_slice.toml` and
`signoff/islandretentionram.toml`. The macro benches simulate the extracted column slice (C-only
extraction) with the schematic array, timing and generator; signoff labels such a run "schematic"
because not every cell is extracted. The model, logic and flow rows come from the real-number
model, the RTL in Icarus and the routed controller.

| row | limit | figure | where | view | status |
|---|---|---|---|---|---|
| function_typical, function_corners | 0 bit errors | 0 at every corner, RET_EN switched both ways, DOUT held through sleep | all five | extracted slice | met |
| retention_errors | 0 bit errors after 40 us asleep at each level | 0 at every corner | all five | extracted slice | met |
| retention_rail | at most 20 mV from the level | 4.07 mV | sf_hot | extracted slice | met |
| retention_wake | at most 20 ns | 14.60 ns | ss_cold | extracted slice | met |
| sa_offset_sigma | at most 10 mV | 4.98 mV, 30 samples | tt | extracted slice | met |
| sa_offset_systematic | at most 2 mV | 1.71 mV (1.01 at ss_cold, 1.36 at tt) | ff_hot | extracted slice, both configurations | met |
| hold_snm | at least 60 mV, 40 cells a corner | 82.0 mV at V_L = 0.50 V | fs_hot | schematic | met |
| read_access | at most 5 ns | 4.7 ns (SAE at a 138 mV split), reads right after a write to the same column included | ss_cold | extracted slice | met |
| leakage_ratio | at most 30 % | 0.104 % (0.64 % with the bitlines) | ff_hot, 1.8 V | extracted slice | met |
| bitline_leakage | reported | 4.15 nW | ff_hot, 1.8 V | extracted slice | reported |
| standby_current | at most 600 nA | 326.3 nA | tt, no mismatch | extracted slice | met |
| generator_stability | at least 60 degrees | 69.5 degrees | ss_cold | schematic | met |
| generator_discharger_stability | at least 60 degrees | 73.9 degrees over 0.5 to 6 uA pushed | ff_hot | schematic | met |
| generator_startup | at most 200 us | 140.7 us | ss_cold | schematic | met |
| model_agreement | at most 25 % | 0 % (drowsy array, rails and bitlines) | tt | model against schematic | met |
| logic_bench | 0 failed checks | 0 over 17,389 edges and 410,014 checks | | model and RTL, Icarus | met |
| logic_reset | 0 unknown outputs after reset | 0 | | model and RTL, Icarus | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | setup 0.048 ns, hold 0.407 ns | slow Liberty | routed controller | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | setup 0.361 ns, hold 0.188 ns | fast Liberty | routed controller | met |
| flow_route_violations | 0 | 0 | | routed controller | met |
| flow_derate | at least 5 % | 5 % | | routed controller | met |
| aging_snm (stretch) | at least 0 mV | 35.0 mV, every pfet shifted | sf_hot | schematic | met |
| area (stretch) | reported | 2971.4 um2 (126.12 x 23.56 um) | | extracted slice | reported |

Asleep, the access periphery sits on a rail that the controller switches off, and with RET_EN at 0
the generator is powered down and every row stays on VDD. The standby bench prints the sleep current
by block: at tt 326.3 nA, of which the generator 252.7 nA and VREF 69.9 nA, and at ff_hot 1.98 V
586.4 nA, of which the generator 493.8 nA and VREF 83.1 nA. These figures are for a part without
mismatch: under mismatch the discharger of some parts stays on at rest (one of 30 samples at tt drew
2.47 mA in `make gen-mismatch`, `doc/runs/gen_mismatch.txt`, schematic), which is still open.
`make sleep-power` (`doc/runs/sleep_power.txt`) gives the net sleep power in both modes at every corner
and at 0, 27 and 70 °C. Retention off costs less everywhere except at fs above about 41 °C, so the
datasheet advises RET_EN at 0 for most parts.

The drawn column slice has zero DRC errors (KLayout deck and Magic's full rules) and matches its
schematic in Netgen. The five planted faults are each caught: a missing contact stride in the
slice (by lvs), the main amplifier's compensation at a tenth (by generator_stability), the
discharger amplifier's input pair with its gates swapped (by generator_discharger_stability), a
controller that drops the last-accessed row in drowsy idle cycles, and one that drops rows
before the generator's start-up count has run (both by logic_bench).

Runs made outside CI are recorded in `doc/runs/`: sleep power by block in both modes, the
controller's leakage from its Liberty and on transistors, energy against access ratio and
traffic from the model, leakage against temperature, the clock's high time, the controller's
routed delays and mutants, the crossings of the supply, temperature and passive ranges, the
generator's start-up from GEN_ON and under mismatch, the rail dumps, the sense amplifier's offset
split and the write-driver fault. The datasheet (`doc/datasheet.rst`) is the user guide. What is
still open stands in `signoff/pending`, which CI prints, with its figures. CPU times are in
`doc/cpu_time.rst`.

## Getting started

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog,
Magic, Netgen, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` (OpenROAD and Yosys), Python 3
with numpy, pytest and the klayout module (matplotlib for the plots of the make targets), and
`signoff`, the project's sign-off command (`signoff help`). Two commands do most of the work on a
fresh machine:

| command | what it does |
|---|---|
| `make demo` | builds the controller and runs the whole macro at typical: writes in active mode, drowsy wakes, SLEEP during a stall, sleeps at both levels and read-back; prints a summary (words, sleeps and levels, bit and STALL errors, VRET's range, wake time) and plots VRET and one row rail in `doc/demo.png` |
| `make test` | what CI runs: generated files against their generators, pytest, the controller testbench, `signoff run` on each configuration in `signoff/`, then `signoff/pending` |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, which lists every unmet row and
every part not built yet with its reason.

Other targets:

| target | what it does |
|---|---|
| `make logic`, `make logic-mutants` | the logic bench around the model, and the controller mutants it must catch (`doc/runs/logic_mutants.txt`) |
| `make flow` | the controller through the kit's OpenROAD flow, with its routed clock-to-output (`doc/runs/flow_ctrl_delay.txt`) |
| `make sleep-power` | sleep current by block and net sleep power with RET_EN at 1 and at 0, at five corners and 0, 27 and 70 °C (`doc/runs/sleep_power.txt`; needs `make flow` first) |
| `make ctrl-leakage` | the routed controller's cell leakage from the kit's Liberty |
| `make ctrl-leakage-spice` | the routed controller's leakage asleep on the kit's transistors at the Liberty check corners and every sleep corner, RET_EN at 1 and 0 (`doc/runs/ctrl_leakage_spice.txt`; needs `make flow` first) |
| `make energy` | energy against access ratio from the model at tt and ff_hot (`doc/runs/energy.txt`, `doc/energy.png`) |
| `make traffic` | 200 edges of random-address traffic on transistors and on the model (`doc/runs/traffic_*.txt`) |
| `make leakage-temp` | array leakage at tt against temperature at both levels (`doc/runs/leakage_temp.txt`) |
| `make clk-high` | read access at ss_cold with a shorter clock high phase (`doc/runs/clk_high.txt`) |
| `make routed-delay` | the function bench with the routed controller delays at the bridges (`doc/runs/routed_delay.txt`) |
| `make leakage-plot` | the model's leakage tables beside the transistor runs (`doc/leakage_temp.png`) |
| `make layout`, `make layout-png` | draws the column slice into `build/layout/`, and its picture |
| `make level-sweep` | hold SNM against the low tap at every corner |
| `make crossings` | the shortest block benches at the crossings of the supply, temperature and passive ranges |
| `make dumps CORNER=tt`, `make dumps-all` | VRET under row dumps |
| `make gen-mismatch` | the generator with 30 mismatch samples |
| `make sa-split` | the sense amplifier's offset split by device group |
| `make generated` | types the generated netlists and decks out again |

## Layout of the project

| folder | contents |
|---|---|
| `netlist/` | one block a file, and the generated levels and divider |
| `layout/` | the klayout.db script of the column slice and its picture |
| `rtl/` | the drowsy controller, its d_cosim wrapper and its testbench |
| `model/` | the macro's real-number model and its Icarus testbenches |
| `flow/` | the controller's ORFS configuration, SDC, hooks and flow script (`doc/flow.rst`) |
| `benches/` | the ngspice decks of the signed rows, their post scripts, the command benches (model, logic; the flow's is `flow/flow.py`), `logic/` the logic bench's reference and testbench, `dev/` design benches |
| `measure/` | hold SNM, offset bisection, wake read timing and waveform reading, with tests |
| `scripts/` | the array and divider writers, the level sweep |
| `signoff/` | the locked limits, the macro's and the column slice's configurations and the pending list |
| `tests/faults/` | the planted faults, each a patch applied to a copy |
| `tests/cases/` | the logic bench's stimulus cases |
| `doc/` | datasheet, design review, design notes, CPU times and recorded runs |
