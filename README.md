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

RESULTS_TABLE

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
