daylight-sar datasheet
======================

daylight-sar is a one-column-wide 10-bit SAR ADC hard macro for the column-parallel
readout of a CMOS image sensor, in SKY130 at 1.8 V. In each 1.0 us row at 25 MHz it
samples a pixel's reset level VRST and signal level VSIG on the top plate of its
capacitor DAC and delivers DCDS, the code of VRST minus VSIG. Pixel reset noise and the
comparator offset are cancelled inside the DAC by reference-reversal CDS. After the
reset conversion every plate but the MSB's is set to the reference opposite its
decision while VSIG is sampled. The plates then return to VCM, and a second conversion
of the top plate, complemented, gives the difference. The reset conversion ends on a
half-unit plate, so the part of its residue that is carried into the result spans half
an LSB.

Block diagram
-------------

::

                 VREFP VCM VREFN                    TRIM[3:0]
                        |                               |
             +----------+-----------+           +-------+-------+
             | refsw x11 (B9..B0,BH)|<-UP,DN-+  |    trimsw     |
             +----------+-----------+        |  +-------+-------+
                        |                    |          |
 VIN --[sampler]-- TOP =[cdac 5+5 split, bridge, trim bank]= TOPL --[sampler]-- VCM
                    |                        |
              [topswitch]                    |
                    |                        |
                    +--[preamp]--[latch]-- CMP --> [sar_logic] --> DCDS[9:0], VALID
                  VTH --^    ^                        ^
              IBIAS --[bias] +-- CLK              CLK, RST_N, ROW_START

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - sampler
     - Transmission gate from VIN to TOP with a MIM-boosted NMOS gate, and a gate from
       VCM to TOPL, both closed while SAMPLE is high
   * - cdac
     - 5+5 split array of 4.1 um cap_mim_m3_1 units with a bridge, a half unit and a
       4-bit binary trim bank on TOPL, drawn in common centroid, 20.0 x 153.0 um
   * - refsw
     - Three-level bottom-plate switches with break-before-make, in three sizes, the
       smallest also for the half unit; the wells of the VCM pair are on VCM while it
       conducts and on the rails while it is off
   * - trimsw
     - Static switches that ground the far plates of the selected trim units
   * - topswitch
     - Holds the preamplifier input at VTH while TOP samples, and joins it to TOP about
       2 ns after the sampler opens
   * - preamp, latch
     - Diode-loaded NMOS preamplifier (gain about 16, 30 uA) and a StrongARM latch
       whose DONE output starts the preamplifier's equaliser once it has decided
   * - bias
     - Cascode NMOS mirror fed by IBIAS
   * - sar_logic
     - CDS sequencer and SAR register, hardened with sky130_fd_sc_hd (doc/flow.rst)

Layout
------

The DAC array, the sampler with the preamplifier's input switch, and the comparator's
preamplifier, latch and bias are drawn. Each is one script in layout/ that places the kit's
own devices (the array's MIM units in gdstk, the others through Magic's sky130 device
procedures) and wires them by hand. Every drawn block passes the kit's KLayout DRC and
Magic's full rules, and matches its schematic in LVS (signoff/cdac.toml,
signoff/comparator.toml and signoff/sampler.toml). The benches simulate these blocks from
their capacitance-only extraction. The reference switches, the trim switches and the
analog top that joins the blocks are not drawn yet, so their wiring is not in any figure.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching and shielding
   * - cdac
     - 20.0 x 153.0
     - Units in common centroid with dummy rows, bottom-plate tracks under the array
   * - sampler
     - 19.91 x 41.35
     - Boosted NMOS devices in a p-well tied to the boost capacitor's bottom plate, over
       deep n-well tied to VDDA; TOP on one short metal2 strap between the two switch drains
   * - topswitch
     - 19.54 x 28.21
     - TOP to INP transmission gate at the TOP port, delay chain in mixed rows away from TOP
   * - preamp
     - 17.32 x 76.0
     - Input pair A B B A with end dummies, loads mirrored about the pair's axis, the
       equaliser on the axis, the output capacitors at equal distance above and below
   * - latch
     - 18.4 x 28.82
     - Input pair, cross-coupled pairs and reset devices mirrored about one axis
   * - bias
     - 14.55 x 14.57
     - Reference units side by side, decoupling capacitors above

.. image:: figures/cdac_layout.png

.. image:: figures/sampler_layout.png
   :width: 30%

.. image:: figures/topswitch_layout.png
   :width: 30%

.. image:: figures/latch_layout.png
   :width: 30%

.. image:: figures/preamp_layout.png

.. image:: figures/bias_layout.png
   :width: 25%

The pictures are made by layout/plot.py (``make layout-figure``).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - Analog supply, 1.71 to 1.89 V
   * - VDDD, VSSD
     - supply
     - Logic supply, on the same range
   * - VIN
     - analog in
     - Column line from the pixel's source follower
   * - VREFP, VCM, VREFN
     - analog in
     - DAC references
   * - VTH
     - analog in
     - Comparator threshold
   * - IBIAS
     - analog in
     - Bias current, 5 uA into the pin
   * - CLK
     - in
     - 25 MHz clock (35 MHz for the stretch row time)
   * - RST_N
     - in
     - Asynchronous reset, active low, at least 5 ns wide. The sampler is open while it
       is low, and the first ROW_START is taken at the fourth rising CLK edge after it
       rises
   * - ROW_START
     - in
     - Starts a row at the rising CLK edge that samples it high
   * - TRIM[3:0]
     - in
     - Bridge trim code, static, changed only between rows
   * - DCDS[9:0]
     - out
     - Result, valid while VALID is high
   * - VALID
     - out
     - One-cycle pulse with each result

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supplies
     - 1.71 to 1.89 V
   * - Temperature
     - -20 to 85 C
   * - VCM
     - 0.90 V
   * - VREFP, VREFN
     - VCM + 0.4 V/g and VCM - 0.4 V/g with g = 0.97431, 1.3105 and 0.4895 V. The factor
       g is the end-to-end gain at tt that the references absorb (benches/channel_setup.sp).
       The MSB step near VTH gives alpha = 0.937, lower, because it leaves out the chord
       of TOP's charge and the sampler's injection.
   * - VTH
     - 1.06 V
   * - VRST
     - 1.1 to 1.4 V
   * - VSIG
     - 0.3 to 1.4 V, dV = VRST - VSIG from 0 to 0.8 V
   * - Trim code
     - Chosen per column by the production trim search (python/daylight_sar/trim.py).
       Code 8 nulls the carry of the drawn array alone (cdac_carry bench, nothing but the
       array on TOPL); in the analog top the sampler's switch on TOPL also loads TOPL and
       moves the code that a part needs, which the trim search finds. The model's array
       capacitances are the drawn array's alone, without the sampler's load on TOPL; over
       three mismatch draws of 256 columns its search picked codes 4 to 9 at tt, 6 to 11
       at ss_cold and 1 to 7 at ff_hot (model, clean-clone run of .ci/run at 791c6e2).

The transfer is dV = (DCDS + 1/2) LSB with LSB = 0.78125 mV. DCDS is 0 at or below
dV = 0 and 1023 at or beyond full scale. The reset level must sit above VTH, so conversion
1 takes its MSB as 1 and starts with the MSB plate at VREFN. A reset level below VTH, or
less than half an LSB above it, leaves every other decision of conversion 1 at 0, and
reads 1023.

Input requirements
------------------

After the reversal, TOP can sit 0.72 V above VSIG (VRST 1.4 V, dV 0.75 V). The column
must drive that charge-sharing step on about 1.2 pF to within LSB/4 in the 80 ns VSIG
window at 25 MHz, and in 57 ns at 35 MHz. The benches use a 4/0.5
nfet_01v8 follower with a 40 uA sink and a 1 pF column line, which settles to 0.0003 LSB
at tt. The next reset level may be applied during conversion 2 of the row before, and the
signal level during conversion 1.

ROW_START is sampled at the rising CLK edge. The hardened logic is timed for ROW_START
and RST_N launched 1 to 3 ns after a falling CLK edge, so they are stable from about
17 ns before the sampling edge to 1 ns after the next falling edge. A ROW_START during
a row is ignored. It is honoured from idle or in the row's last cycle, so rows can run
back to back.

RST_N low clears the logic at once. Every plate returns to VCM, the latch is held, DCDS
and VALID are cleared and the preamplifier is equalised. SAMPLE is low, so the sampler is
open and its boost capacitor charges. RST_N must be low for at least 5 ns. An empty
boost capacitor charges to within 0.1 mV of its final voltage in 3.2 ns at ss_cold
(sampler schematic alone, SAMPLE held low from an uncharged capacitor), and SAMPLE stays
low through the release as well.

The release is counted in rising CLK edges after RST_N rises, and CLK may run through
reset. The first row then samples VRST for two cycles, as a row that follows another does.

.. list-table::
   :header-rows: 1

   * - Rising CLK edge after RST_N rises
     - Logic
   * - First
     - The release is taken in
   * - Second
     - SAMPLE rises at the following falling edge, and the sampler tracks VRST
   * - Third
     - ROW_START is ignored
   * - Fourth
     - ROW_START is taken (c0), and the sampler opens on VRST at its falling edge

The first row after reset converts as any other. At 35 MHz it reads 0.4 V below 1.25 V as
512, 510 and 514 at tt, ss_cold and ff_hot against 511.5 (channel35, row
first_row_after_reset, extracted array, clean-clone run of .ci/run at b374b5a).

ROW_START may be held high through the reset. A ROW_START that is high only at the first
three edges is ignored and not remembered. RST_N launched like ROW_START is taken in at
the next rising edge. If it rises within the recovery time of an edge, the release can
start one edge later.

Timing
------

.. list-table::
   :header-rows: 1

   * - Cycle
     - Step
   * - c0, rising edge
     - ROW_START sampled high; the row starts
   * - c0, falling edge
     - The sampler opens on VRST. The preamplifier joins TOP and the MSB plate goes to
       VREFN about 2 ns later
   * - c1 to c9
     - Conversion 1, bits 8 to 0, one decision a rising edge, the plate moves at the
       falling edge; the preamplifier is equalised from the latch's decision to about
       10 ns after the falling edge
   * - c10
     - Conversion 1's half-unit decision
   * - c10, falling edge
     - Plates reversed (the half unit too, the MSB plate kept at VREFN), sampler closed
       onto VIN, preamplifier held at VTH, eq asserted
   * - c12, falling edge
     - The sampler opens on VSIG (80 ns window)
   * - c13
     - Plates return to VCM at the rising edge, eq released at the falling edge
   * - c14 to c23
     - Conversion 2
   * - c23, falling edge
     - DCDS and VALID, 940 ns after c0; the sampler closes for the next row
   * - c24
     - Spare, or c0 of the next row

CLK to the logic's outputs, routed, with a 5 % derate: 2.82 ns at the slow Liberty,
1.38 ns at typical and 0.94 ns at fast (doc/flow.rst). The channel benches use these
delays.

Performance
-----------

Every row of the specification and of the project at each corner, from the last whole
sign-off run. A row with samples gives one value a fixed-seed mismatch sample. The
model's figures come from the real-number model characterised at the same corner
(doc/model.rst). Open rows stand in signoff/pending with their reasons.

.. include:: results.rst

Limitations
-----------

The comparator is equalised from the latch's decision until about 10 ns after the
falling CLK edge (9.4 ns at ff_hot to 12.8 ns at ss_cold, the model bench's memory deck
on the schematic), which covers the move and
settling of the decided bit's plate. After an input of 350 mV it decides 0.1 mV of the
other sign right at tt, 0.2 mV at ss_cold and 0.05 mV at ff_hot, and after 10 mV it
decides 0.05 mV, the smallest input tried (rows comparator_recovery and
comparator_memory, extracted comparator, TOP stepped through 1 kOhm after the routed
logic's delay, clean-clone run of .ci/run at b55d44d). The preamplifier then has 7.2 ns
before the latch fires at ss_cold. The plates still at VCM follow every step of another
plate on TOP and return through their VCM pairs, whose wells are switched to VCM while
they conduct, before that window, so the codes about a carry keep their width at ss_cold
(rows carry_dnl_768 and carry_dnl_256). The drawn latch resolves 0.4 mV in 4.04 ns at ss_cold
against 2.64 ns on its schematic, because its inner nodes carry about 6 fF of wiring
each.

The slowest plate returns to VCM in 3.1 ns at ss_cold, and the reversed array in 2.5 ns
of the 20 ns it is given (refsw and vcm_return benches, schematic reference switches,
clean-clone run of .ci/run at 6893c72).

The comparator's decision noise is 105.3, 97.9 and 116.5 uV at tt, ss_cold and ff_hot
(decision bench, extracted comparator, clean-clone run of .ci/run at b55d44d). Both
conversions' decisions reach the result, so SNDR falls short of the 59 dB stretch, which
would need about 88, 56 and 89 uV a decision at tt, ss_cold and ff_hot (model, same run).

Curves
------

.. image:: figures/transfer_dnl_inl.png

Transfer of column 0 and DNL and INL over 256 mismatched columns after trim, at tt (model
with its comparator memory, mismatch sample 1 of ``make datasheet-figures``).

.. image:: figures/sndr_spectrum.png

Spectrum of 4096 rows of column 0 with a -0.5 dBFS sine near Nyquist and a new reset
level every row, at tt (model, same run).

.. image:: figures/comparator_resolve.png

CLK to Q of the preamplifier and latch loaded by the DAC, after a decision of the other
sign, at ss_cold (schematic, comparator bench of ``make datasheet-figures``).
