Real-number model
=================

``model/islandretentionram.sv`` is a SystemVerilog model of the macro on its
own pins. It contains the drowsy controller (``rtl/drowsy_ctrl.sv``, instance
``controller``, unchanged) and replaces the array, the row switches and the
retention rail generator by real-valued equations. You use it for logic
testbenches and for records too long to run on transistors, such as energy
against access ratio. Every parameter comes from block simulations that the
model bench makes at the same corner, so the model follows the circuit as it
changes.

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
       and power from the pins with the generator included
   * - ``energy_j``, ``leakage_energy_j``, ``header_energy_j``
     - real, J
     - energy from the pins since time 0, its leakage part, and the part
       that flows through the row headers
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
   supply_power_w  = P_generator(LEVEL) + sum( (I_header + I_switch + I_bitline) VDD )

The last line holds because the follower supplies the rail's current from
VDD. ``P_generator`` is the generator's own power from VDD and VREF at rest.

Energy. ``energy_j`` integrates ``supply_power_w`` and adds, at each event,
the energy drawn from VDD in the row run: ``e_wake_j`` for a wake (scaled by
the rail's distance from VDD), ``e_drop_j`` for a drop, ``e_read_j`` and
``e_write_j`` for an access. Dynamic terms scale with (VDD / supply_v)².
``header_energy_j`` counts the same events with their header parts. A wake
draws more through the header (0.179 pJ at tt) than from the VDD pin as a
whole (0.132 pJ), because the rising rail returns charge to VDD through the
junctions of the pull-ups in the n-well.
The sense amplifiers, timing chain, controller and output drivers are not in
the model.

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

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
     - tt
     - ff_hot
   * - ``vret_low_v``, ``vret_high_v``
     - generator alone at each LEVEL, reference behind 10 kohm, 5 to 10 us
     - 0.4964, 0.5955 V
     - 0.4965, 0.5956 V
   * - ``generator_low_w``, ``generator_high_w``
     - same run, power from VDD and VREF
     - 540.5, 822.3 nW
     - 1118.7, 1765.2 nW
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
     - 1.345, 0.948 ns
     - 1.027, 0.612 ns
   * - ``c_row_f``
     - same run, charge into the VRET source on the drop over (VDD - V_L)
     - 63.96 fF
     - 64.01 fF
   * - ``e_wake_j``, ``e_drop_j``, ``e_read_j``, ``e_write_j``
     - same run, energy from VDD over 200 ns around each event less the
       leakage; the read and write open the wordline 2 ns with the
       precharge off, the write pulls eight BLB lines low through 1 um nfets
     - 0.132, 0.055, 0.583, 0.746 pJ
     - 0.169, 0.072, 0.718, 0.960 pJ
   * - ``e_wake_header_j``, ``e_read_header_j``, ``e_write_header_j``
     - same run, the part through the row's header alone
     - 0.179, -0.007, 0.055 pJ
     - 0.219, 0.012, 0.115 pJ
   * - ``c_vret_f``
     - array on the generator, 16 rows dropped at once; charge sharing from
       the rail's rise (122.4 mV at tt, 154.8 mV at ff_hot)
     - 9.88 pF
     - 8.79 pF
   * - recovery table
     - same run, C times the rail's slope between excess points from 120 to
       5 mV
     - 0.06 uA at 6.5 mV to 13.6 uA at 90 mV
     - 0.10 uA at 6.5 mV to 12.8 uA at 110 mV
   * - ``v_min_v``
     - one cell, rail forced at 0, 0.1, 0.2, 0.3 V, V_L - 0.1 V and V_L,
       butterfly hold SNM (``measure/snm.py``)
     - 0.261 V
     - 0.083 V
   * - ``access_ns``
     - not simulated by this bench: the read access figure at ss_cold
       (4.49 ns, datasheet), used at every corner
     - 4.49 ns
     - 4.49 ns
   * - ``ctrl_delay_ns``
     - the corner's ``ctrl_delay``
     - 0.6 ns
     - 0.4 ns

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
     - 5.6746 against 5.6746 nW, 0.000 %
   * - rails alone (specification's array power)
     - -0.3666 against -0.3666 nW
     - 0.4883 against 0.4883 nW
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

``make energy`` runs the model bench at tt and ff_hot, then the model on
``model/tb_energy.sv`` for each access ratio from 0.001 to 1, twice: drowsy
(DROWSY_EN = 1, SLEEP between bursts) and every row awake. Requests come in
bursts of eight random reads and writes (seed 7) with idle cycles between
bursts. The record is ``doc/runs/energy.txt`` and the plot ``doc/energy.png``.

.. image:: energy.png

.. list-table::
   :header-rows: 1

   * - accesses per cycle (target)
     - tt, drowsy against every row awake, energy per access
     - ff_hot, the same
   * - 0.001
     - 6.23 against 6.14 pJ, 1.5 % more
     - 12.3 against 22.0 pJ, 44 % less
   * - 0.01
     - 1.37 against 1.19 pJ, 14.5 % more
     - 2.17 against 2.93 pJ, 26 % less
   * - 0.1
     - 0.885 against 0.708 pJ, 25 % more
     - 1.16 against 1.03 pJ, 13 % more
   * - 1
     - 0.834 against 0.657 pJ, 27 % more
     - 1.06 against 0.833 pJ, 27 % more

At tt the generator's own 540 nW is far above the array's leakage (9.6 nW
awake, 1.3 nW drowsy), so drowsy mode saves almost nothing and pays a wake
and a drop for each row change. At ff_hot the awake array leaks about 1 uW,
and drowsy mode saves energy below about 0.04 accesses a cycle. Above that
the wakes cost more than the leakage saved. A request to another row also
stalls a cycle in drowsy mode, so a stream that asks for an access at every
edge gets about half of them (0.52 a cycle in this stimulus).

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
