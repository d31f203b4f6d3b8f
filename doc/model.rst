Real-number model
=================

``model/islandretentionram.sv`` is a SystemVerilog model of the macro on its
own pins. It contains the drowsy controller (``rtl/drowsy_ctrl.sv``, instance
``controller``, unchanged) and replaces the array, the row switches and the
retention rail generator by real-valued equations, and it carries the
leakage of the periphery (timing block, column slices, wordline drivers, VDDP
header and controller). You use it for logic testbenches and for records too
long to run on transistors, such as energy against access ratio. Every
parameter comes from block simulations at the same corner, most of them made
by the model bench, so the model follows the circuit as it changes.

Compile it with the controller and your testbench in Icarus::

   iverilog -g2012 -Wall model/islandretentionram.sv rtl/drowsy_ctrl.sv tb.sv
   vvp -n a.out +params=build/energy/tt/model_params.txt

Without ``+params`` the model runs on built-in figures, which are the model
bench's figures at tt (1.8 V, 27 °C, schematic). With ``+params`` it reads the
file, and a missing file, an unknown name or a line that does not parse stops
the simulation with ``$fatal``.

Signals that testbenches read
-----------------------------

.. list-table::
   :header-rows: 1

   * - name
     - type
     - meaning
   * - ``awake``, ``rowsel``, ``colsel``, ``rden``, ``wren``, ``d``, ``stall``
     - logic
     - controller outputs
   * - ``gen_on``, ``vddp_en``, ``iso``
     - logic
     - controller outputs that power the generator, switch the VDDP header
       and clamp the periphery's outputs
   * - ``vddr[0:15]``
     - real, V
     - row rails, updated on a 1 ns tick while they move
   * - ``vret``
     - real, V
     - retention rail
   * - ``bits[0:31]``
     - logic [7:0]
     - stored words; X once their row rail has been below V_min
   * - ``temperature``, ``access_ns``, ``ctrl_delay_ns``
     - real
     - corner temperature (°C, may be changed during a run), read access and
       controller delay (ns)
   * - ``array_power_w``, ``bitline_power_w``, ``supply_power_w``
     - real, W
     - array power as the specification defines it, bitline power beside it,
       and power of the array and generator from the pins
   * - ``periphery_power_w``
     - real, W
     - leakage of the periphery from VDD, asleep or awake by ``vddp_en``
   * - ``energy_j``, ``leakage_energy_j``, ``header_energy_j``
     - real, J
     - energy from the pins since time 0 (array, generator and periphery),
       its leakage part, and the part that flows through the row headers
   * - ``reads``, ``writes``, ``wakes``, ``drops``
     - int
     - event counts

Energy and power are brought up to date at every rail event and every CLK
rise, so read them at a clock edge when the clock runs.

Equations
---------

Access. The controller decodes a request at CLK↑ exactly as in the macro. The
model performs the decoded access ``ctrl_delay_ns`` later, and a read drives
DOUT ``access_ns`` after the CLK↑ that performs it. DOUT holds until the next
read.

Row rails. Each rail moves exponentially from its value at the last AWAKE
change toward VDD (awake) or toward VRET (drowsy)::

   VDDR(t) = V_target + (VDDR(t0) - V_target) exp(-(t - t0) / tau)

The drop uses ``tau = drop_tau_ns``. The wake uses
``tau = wake_ns / ln((VDD - V_L) / 50 mV)``, so that a rail from V_L is within
50 mV of VDD after ``wake_ns``, as in the row run.

Retention rail. The level is ``VREF / vref_v * vret_low_v`` (LEVEL = 0) or
the same with ``vret_high_v``, which scales the generator's measured levels
with the reference. A row that drops shares its charge with the rail at once::

   VRET+ = (C_VRET,n VRET + C_row VDDR) / (C_VRET,n + C_row)
   C_VRET,n = c_vret_f + n_drowsy c_row_f

Above its level the rail falls as ``dVRET/dt = -I_rec(VRET - level) /
C_VRET,n``, where ``I_rec`` is the recovery table taken from the generator's
16-row dump: a bias-sink region of 0.06 to 0.16 uA below about 30 mV of
excess, and the discharger above it, which reaches 13.6 uA at 90 mV at tt.
Below the table's first point the current falls linearly to zero. Below its
level the rail returns to the level at once, since the follower sources
current freely. Undershoot is not modelled.

Leakage. Each row draws three currents: through its header from VDD, through
its VRET switch, and from the bitlines. They are tabulated for one row at 0,
10, 20, 27, 35, 45, 55 and 70 °C in three states: awake, drowsy at the low
level and drowsy at the high level. The model interpolates the table at
``temperature``, exponentially between two rows of one sign and linearly
where the sign changes (a drowsy row's VRET current is negative at tt,
because the bitlines and the n-well push more into the rail than the cells
leak to ground). Between the two levels it interpolates linearly in the row's
rail voltage, and beyond them it extends the same line. Then::

   array_power_w   = sum( I_header VDD + I_switch VRET )
   bitline_power_w = sum( I_bitline VDD )
   supply_power_w  = P_generator + sum( (I_header + I_switch + I_bitline) VDD )

The last line holds because the follower supplies the rail's current from
VDD. ``P_generator`` is the generator's own power from VDD and VREF at rest:
``generator_low_w`` or ``generator_high_w`` by LEVEL while GEN_ON is 1, and
``generator_off_w`` while it is 0.

Periphery. The periphery draws a constant leakage that depends only on
VDDP_EN::

   periphery_power_w = periphery_asleep_w + VDDP_EN vddp_on_w

``periphery_asleep_w`` is the periphery asleep, with VDDP off behind its
header and ISO high. ``vddp_on_w`` is what the periphery adds while VDDP is on
and ISO is low, so the sum is its awake-idle figure. The bitline current into
the array is counted by the rows and is left out of both.

Energy. ``energy_j`` integrates ``supply_power_w + periphery_power_w`` and
adds, at each event, the energy drawn from VDD in the row run: ``e_wake_j``
for a wake (scaled by the rail's distance from VDD), ``e_drop_j`` for a drop,
``e_read_j`` and ``e_write_j`` for an access. Dynamic terms scale with (VDD / supply_v)².
``header_energy_j`` counts the same events with their header parts. A wake
draws more through the header (0.179 pJ at tt) than from the VDD pin as a
whole (0.132 pJ), because the rising rail returns charge to VDD through the
junctions of the pull-ups in the n-well.
The periphery's switching energy (sense amplifiers, timing chain, controller,
output drivers and the VDDP header's wake charge) is not in the model.

Retention off. With RET_EN = 0 the controller keeps every row on VDD and
lowers GEN_ON, so the model counts every row at its awake leakage and the
generator at ``generator_off_w``. SLEEP still turns VDDP off. VRET keeps its
level in the model, although no row uses it. When RET_EN rises again, GEN_ON
rises at the next edge and the rows stay on VDD until the start-up count has
run.

Corruption. A row whose rail falls below ``v_min_v`` loses both its words,
which then read X.

Parameters and the block runs that give them
--------------------------------------------

The command bench ``model`` (``benches/model.py``) writes its own decks around
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs them in ngspice, writes
``model_params.txt`` into its run folder and then runs the model in Icarus on
``model/tb_model.sv``. Values below are from ``make energy`` (``signoff sim
signoff/islandretentionram.toml model --corner CORNER --out
build/energy/sim-CORNER``), on the schematic.

Two figures come from the whole macro instead, because they need the
generator and periphery in their sleep state with everything around them.
``make energy`` reads them from the sleep power record
(``doc/runs/sleep_power.txt``, made by ``make sleep-power`` with the extracted
column slices) at the corner and at the temperature of its parameter file,
which is 27 °C at tt and 70 °C at ff_hot. ``scripts/sleep_params.py`` appends
them to the bench's parameters in ``build/energy/CORNER/model_params.txt``.
A missing record, corner, temperature or block, or a block line that does not
parse, stops ``make energy``. Without them in its file the model runs on its
built-in tt figures, so ``make energy`` refuses a parameter file that lacks
any of the three sleep parameters. Another record can be named with
``SLEEP_RECORD=FILE``.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
     - tt
     - ff_hot
   * - ``vret_low_v``, ``vret_high_v``
     - generator alone at each LEVEL, reference behind 10 kohm, 5 to 10 us
     - 0.4965, 0.5956 V
     - 0.4965, 0.5956 V
   * - ``generator_low_w``, ``generator_high_w``
     - same run, power from VDD and VREF
     - 540.0, 820.5 nW
     - 1077.0, 1718.4 nW
   * - leak table
     - three rows (awake, drowsy on a source at each measured level),
       precharged bitlines with ammeters, one transient a temperature
     - at 27 °C, awake: 276 pA header, 58.2 pA bitline; drowsy low:
       -46.2 pA switch, 58.2 pA bitline
     - at 70 °C, awake: 31.6 nA header; drowsy low: 59.6 pA switch,
       164 pA bitline
   * - ``wake_ns``, ``drop_tau_ns``
     - one row on VRET woken and dropped; AWAKE at 50 % to VDDR within
       50 mV of VDD, and to VDDR at 1/e of its swing
     - 1.347, 1.172 ns
     - 1.120, 0.763 ns
   * - ``c_row_f``
     - same run, charge into the VRET source on the drop over (VDD - V_L)
     - 63.61 fF
     - 63.67 fF
   * - ``e_wake_j``, ``e_drop_j``, ``e_read_j``, ``e_write_j``
     - same run, energy from VDD over 200 ns around each event less the
       leakage; the read and write open the wordline 2 ns with the
       precharge off, the write pulls eight BLB lines low through 1 um nfets
     - 0.136, 0.061, 0.584, 0.747 pJ
     - 0.171, 0.081, 0.718, 0.962 pJ
   * - ``e_wake_header_j``, ``e_read_header_j``, ``e_write_header_j``
     - same run, the part through the row's header alone
     - 0.161, 0.003, 0.066 pJ
     - 0.224, 0.005, 0.108 pJ
   * - ``c_vret_f``
     - array on the generator, 16 rows dropped at once; charge sharing from
       the rail's rise (122.4 mV at tt, 154.8 mV at ff_hot)
     - 9.82 pF
     - 8.75 pF
   * - recovery table
     - same run, C times the rail's slope between excess points from 120 to
       5 mV
     - 0.06 uA at 6.5 mV to 13.6 uA at 90 mV
     - 0.10 uA at 6.5 mV to 11.3 uA at 110 mV
   * - ``v_min_v``
     - one cell, rail forced at 0, 0.1, 0.2, 0.3 V, V_L - 0.1 V and V_L,
       butterfly hold SNM (``measure/snm.py``)
     - 0.261 V
     - 0.083 V
   * - ``access_ns``
     - not simulated by this bench: the read access figure at ss_cold
       (4.7 ns, access bench, extracted slice), used at every corner
     - 4.7 ns
     - 4.7 ns
   * - ``ctrl_delay_ns``
     - the corner's ``ctrl_delay``
     - 0.7 ns
     - 0.5 ns
   * - ``vddp_on_w``
     - periphery run: the VDDP header, timing block, eight column slices
       and 16 wordline drivers, bitlines and wordlines as capacitors, CLK
       stopped; asleep (VDDP_EN 0, ISO 1) 1.5 to 3 us, then awake (VDDP_EN 1,
       ISO 0) 6 to 8 us; the rise of the VDD current times VDD
     - 35.13 nW (0.150 nA asleep, 19.67 nA awake)
     - 5117 nW (0.963 nA asleep, 2585 nA awake)
   * - ``generator_off_w``
     - not from this bench: ``make sleep-power``, retention off run at the
       corner and its temperature, generator current times VDD plus
       reference current times VREF
     - 0.146 nW
     - 2.59 nW
   * - ``periphery_asleep_w``
     - not from this bench: ``make sleep-power``, retention on run at the
       corner and its temperature, the controller, the VDD sides of the
       timing block and slices and the VDDP header, times VDD, less the
       16 rows' bitline current from the leak table
     - 1.85 nW
     - 7.76 nW

V_min needs a definition of its own. With the n-well at VDD, a nominal cell at
tt keeps a butterfly down to a 0 V rail (73.7 mV of hold SNM there), held only
by junction and bitline leakage, which no rail supplies and a small
disturbance can upset. The model takes V_min where the part of the SNM that
the rail provides, SNM(V) − SNM(0), extrapolates to zero from its two highest
points. At ff_hot the SNM does fall to zero at a 0 V rail (4.7 mV at 0.1 V),
and the same rule gives 0.083 V.

Agreement with the transistors
------------------------------

The row ``model_agreement`` judges ``leak_error_pct`` at tt, at most 25 %. It
is the size of the error of the model's drowsy array leakage at the low level
against a transistor array: 16 rows of the netlist on the generator, every
row drowsy, bitlines precharged through ``precharge`` cells with ammeters
between them and the array. The judged figure is the whole drowsy leakage,
rails plus bitlines. The specification's array power (rails alone, headers
included) is printed beside it but not judged, because at tt it is a
difference of nearly equal terms (the cells' leakage to ground against the
bitline and n-well current pushed into the rail), so a relative error of it
means little. The figures below come from the ``make energy`` runs of the
bench, on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff_hot
   * - drowsy leakage, model against array (judged at tt)
     - 1.3088 against 1.3088 nW, 0.000 %
     - 5.6749 against 5.6749 nW, 0.000 %
   * - rails alone (specification's array power)
     - -0.3666 against -0.3666 nW
     - 0.4886 against 0.4886 nW
   * - bitlines
     - 1.6753 against 1.6753 nW
     - 5.1863 against 5.1863 nW
   * - awake array, rails and bitlines
     - 9.638 against 9.638 nW, 0.000 %
     - 1004.7 against 1004.7 nW, 0.000 %

Note that this comparison checks how the model composes its block runs (row
count, rail voltage, the generator's level, units) more than the physics, so
the agreement is exact to the printed digits: the array's leakage is the sum
of its rows' at the same rail voltage. Two runs outside the bench show where
the model departs from the circuit:

- The leakage bench with the extracted column slices (``signoff sim
  signoff/islandretentionram.toml leakage --corner tt``, run once on this
  build) gives 1.6753 nW of bitline power and -0.318 nW in the rails, 20 to
  30 us after all rows drop, at VRET 495.1 mV. The model's 1.3088 nW is 3.6 %
  under that sum (1.357 nW).
- After a drop, the array's VRET current carries a residue that decays over
  tens of microseconds. In a run of the array deck extended to 12 us at tt,
  the 16 rows dropped at 3 us returned 8.4 nA into the generator between 4
  and 6 us, then 4.3, 2.2 and 1.2 nA in the following 2 us windows. The
  model leaves it out, so the bench's array starts drowsy.

The bench takes about 2.5 CPU minutes at tt with two ngspice runs at once
(149 s of user time, ``/usr/bin/time signoff sim
signoff/islandretentionram.toml model --corner tt``, which gave the same
figures as the ``make energy`` run in the table above).

Energy against access ratio
---------------------------

``make energy`` runs the model bench at tt and ff_hot, adds the sleep figures
from the sleep power record, then runs the model on ``model/tb_energy.sv`` for
each access ratio from 0.001 to 1 in three modes:

.. list-table::
   :header-rows: 1

   * - mode
     - RET_EN
     - DROWSY_EN
     - between bursts
   * - drowsy
     - 1
     - 1
     - SLEEP, every row on VRET, VDDP off
   * - awake
     - 1
     - 0
     - no SLEEP, every row on VDD, VDDP on
   * - off
     - 0
     - 1
     - SLEEP, every row on VDD, generator and VDDP off

Requests come in bursts of eight random reads and writes (seed 7) with idle
cycles between bursts. The record is ``doc/runs/energy.txt`` and the plot
``doc/energy.png``. It also gives each mode's power at rest, 20 us after the
last burst.

.. image:: energy.png

.. list-table:: Energy per access (pJ)
   :header-rows: 1

   * - accesses per cycle (target)
     - tt, drowsy
     - tt, awake
     - tt, off
     - ff_hot, drowsy
     - ff_hot, awake
     - ff_hot, off
   * - 0.001
     - 6.25
     - 6.50
     - 0.751
     - 12.1
     - 72.9
     - 11.0
   * - 0.01
     - 1.38
     - 1.23
     - 0.654
     - 2.25
     - 8.02
     - 1.88
   * - 0.1
     - 0.893
     - 0.709
     - 0.652
     - 1.28
     - 1.54
     - 0.975
   * - 1
     - 0.841
     - 0.656
     - 0.650
     - 1.17
     - 0.886
     - 0.876

.. list-table:: Power at rest (nW)
   :header-rows: 1

   * - corner
     - drowsy, asleep
     - awake, idle
     - off, asleep
     - transistors asleep, retention on and off (``make sleep-power``)
   * - tt, 27 °C
     - 542.2
     - 586.6
     - 11.6
     - 545.4, 13.4
   * - ff_hot, 70 °C
     - 1091.8
     - 7206.8
     - 1015.1
     - 1096.3, 1018.8

At tt the generator's own 540 nW is far above the array's leakage (9.6 nW
awake, 1.3 nW drowsy), so retention off is the cheapest mode at every ratio,
and drowsy mode costs more than every row awake above about 0.003 accesses a
cycle, because it pays a wake and a drop for each row change. At ff_hot the
periphery awake leaks 5.1 uW, so both sleeping modes save most of the energy
at low ratios. Retention off still costs less than drowsy mode there, since
the rows on VDD leak 1.0 uW against the generator's 1.08 uW. A request to
another row, and the first request after sleep, stalls a cycle, so a stream
that asks for an access at every edge gets about half of them in drowsy mode
(0.52 a cycle in this stimulus).

The model's sleep power lies within 3.2 nW of the whole macro at tt and
within 4.5 nW at ff_hot. With retention off at tt it is 1.8 nW (13 %) under the
transistors, because the rows' headers in the macro leak 5.43 nA against
the 4.42 nA of the model's row run.

Row-to-row traffic
------------------

``make traffic`` (design review R2) runs ``benches/traffic.sp``, 200 cycles of
random requests in drowsy mode on the whole macro (``signoff sim
benches/dev/dev.toml traffic``, schematic), then the model on the same pins
(``model/tb_traffic.sv``), at tt and ff_hot. It records VRET and the power
through the row headers of both in ``doc/runs/traffic_CORNER.txt``. The
whole macro takes about 20 CPU minutes a corner. In this stream 95 of 105
requests go to another row than the last one, so a row drops about every
21 ns.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, transistors
     - tt, model
     - ff_hot, transistors
     - ff_hot, model
   * - VRET mean above the level
     - 53.2 mV
     - 45.3 mV
     - 39.0 mV
     - 35.5 mV
   * - VRET peak above the level
     - 96.2 mV
     - 51.1 mV
     - 78.2 mV
     - 42.1 mV
   * - power through the row headers
     - 9.24 uW
     - 9.35 uW
     - 11.99 uW
     - 13.14 uW

The model places the rail's mean within 8 mV and the header power within
10 %, but its VRET peak is 36 to 45 mV low. The recovery table holds the
discharger's current as it was while the rail fell after the 16-row dump,
with the discharger already engaged. In the traffic runs the transistor rail
peaks in the first 0.3 us of the stream, while the discharger engages from
off. The model has no engagement delay, so read its VRET peak in traffic as a
lower bound.

The row run's write flips all eight cells of a word, so the model scales the
header part of a write with the number of bits that change (a word never
written counts as eight).
