didring datasheet
=================

didring measures the interval from a detected pulse (DET rising) to the close of the ranging
window (WIN falling) and returns a 10-bit code with a 125 ps LSB, so the full scale is 128 ns.
The converter is a gated ring oscillator of four pseudo-differential stages. It is held in a known
phase state while idle, starts on DET and stops just after WIN falls, so it draws its running
current only while an interval is measured.

Operation
---------

You open a window by raising WIN. The first rising edge of DET inside the window sets EN, which
releases the ring and the prescaler together. The ring steps through eight phase states per 1 ns
period. Its stage-0 converter clocks a divide-by-four prescaler, and the prescaler's Q1 output
clocks two six-bit counters in the logic.

When WIN falls, the four phase latches and the first pair of prescaler latches (PA) sample at
once. A second pair (PB) samples a delay D later, and HALT follows after the halt delay. HALT
clears EN, which stops the ring, resets its phase and resets the prescaler. The logic holds the
samples and counts on the HALT edge, synchronises to CLK, decodes and raises VALID for one CLK
cycle. The counters are cleared at that readout, and the next window can then be armed.

The code is {H[4:0], P[1:0], F[2:0]}. F is the ring phase, P the prescaler state and H the count of
completed 4 ns prescaler cycles. The decode takes P from PB when the stage-0 sign is high (F is 0
to 3) and from PA otherwise. It takes the count from the counter that is stable around the stop
event: C-1 for P in states 1 and 2, CM-1 for state 3 and CM for state 0, where C counts on Q1 rising
and CM loads C on Q1 falling. A decoded count of 32 or more sets OVF and saturates CODE at 1023.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - VCIN
     - input
     - Vc from the replica loop, 0.15 V to VDD-0.15 V
   * - VCB, VC
     - internal
     - buffer output and ring control input, joined by the Vc line of the level above
   * - DET
     - input
     - detected pulse, the first rising edge in an armed window starts the ring
   * - WIN
     - input
     - ranging window, high while open, its falling edge is the stop event
   * - CLK, RST_N
     - input
     - 125 MHz system clock, asynchronous active-low reset
   * - CODE[9:0]
     - output
     - result, valid while VALID is high and held until the next result
   * - VALID
     - output
     - high for one CLK cycle when CODE, OVF, NOHIT and BAD_PHASE are updated
   * - OVF
     - output
     - the interval was 128 ns or longer, CODE is 1023
   * - NOHIT
     - output
     - the window closed with no DET, CODE is 0
   * - BAD_PHASE
     - output
     - the sampled phase was not a valid Johnson state and was decoded by the fixed table
   * - SHORT_GAP
     - output
     - the last WIN rising edge came before the previous readout and was ignored

Timing requirements
-------------------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Requirement
     - Value
   * - WIN low time between windows
     - 4 CLK cycles plus the halt delay (about 33 ns at 125 MHz)
   * - DET after WIN rising
     - at least the halt delay, because HALT still holds EN clear until then
   * - Intervals of 128 ns or more
     - read as OVF with CODE 1023

A WIN rising edge that comes too early is ignored and sets SHORT_GAP. The result of the previous
window is not disturbed.

Invalid phase patterns
----------------------

A phase sample that is not one of the eight Johnson states is decoded to a valid state with the
same stage-0 sign, so the prescaler sample stays matched to it, and BAD_PHASE is set.

.. list-table::
   :header-rows: 1

   * - Sampled F[3:0]
     - Decoded F
   * - 0101, 1001
     - 1
   * - 1011, 1101
     - 2
   * - 0110, 1010
     - 5
   * - 0010, 0100
     - 6

Performance
-----------

PERFORMANCE_TABLE

Error budget
------------

ERROR_BUDGET
