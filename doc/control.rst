Control logic
=============

pll_ctrl calibrates the oscillator and watches the lock. It runs on CLK, the reference divided by four
(61.25 to 63.75 MHz), and counts the prescaler output PRE (oscillator/64) and the loop divider output FB
(oscillator/16) in their own clock domains. After reset it waits for the bias and oscillator to start,
picks the band by a binary search at V_mid, checks the range at an end band, measures the oscillator gain
between V_L and V_H, sets the pump trim from that gain, lets the pump's bias settle on the new code, and
then releases VCTRL to the loop. The RTL is in rtl/, one module a file, with pll_ctrl at the top.

Ports
-----

========== ========== ====================================================================
Port       Direction  Use
========== ========== ====================================================================
CLK        in         REF/4, the logic's clock
RST_N      in         active-low reset, asserted at once and released in each domain
PRE        in         oscillator/64, counted by the band search and the lock detector
FB         in         oscillator/16, counted by the gain measurement
REG_ADDR   in [2:0]   register address
REG_WRITE  in         write strobe, sampled on CLK
REG_WDATA  in [15:0]  write data
REG_RDATA  out [15:0] read data of the addressed register, combinational from the registers
BAND       out [3:0]  bank code, 0 is the highest band
TRIM       out [3:0]  pump trim code
SEL        out [2:0]  vforce tap: 0 released, 1 V_mid, 2 V_L, 3 V_H, 4 V_min, 5 V_max
CP_EN      out        pump enable
LOCK       out        loop locked
ERROR      out        target outside the bank
========== ========== ====================================================================

Every output but REG_RDATA and LOCK comes straight from a flop, and every output has a defined value
while RST_N is low: BAND 8, TRIM 7,
SEL 1 (V_mid), CP_EN, LOCK and ERROR low. LOCK is the AND of the lock flag on CLK and the inverted
watchdog flag on PRE, two flop outputs, so it cannot glitch high.

Registers
---------

All registers are on CLK. The register block stays in reset for two CLK edges after RST_N rises, so a
write in that time is lost.

======= =========== ====== ======= ===========================================================
Address Name        Bits   Reset   Contents
======= =========== ====== ======= ===========================================================
0       CONTROL     0      1       enable; low holds the sequence idle at band 8 and V_mid
0       CONTROL     1      0       restart; writing 1 starts the sequence again, reads 0
0       CONTROL     2      1       auto-restart after a loss of lock
0       CONTROL     3      0       manual override; taken at the end of the start-up wait
1       OVERRIDE    3:0    8       band used under manual override
1       OVERRIDE    7:4    7       trim used under manual override
2       THRESHOLD   9:0    255     search threshold, W_s less one
3       TRIM_TARGET 15:0   2300    nominal product of pump current (8.25 uA units) and D
4       STATUS      0      0       lock (read only)
4       STATUS      1      0       sticky loss of lock; writing 1 clears it
4       STATUS      2      0       error (read only)
4       STATUS      7:4    1       sequencer state (read only)
5       RESULT      3:0    8       band in use (read only)
5       RESULT      7:4    7       trim in use (read only)
6       GAIN        11:0   0       D from the last gain measurement (read only)
======= =========== ====== ======= ===========================================================

The states are 0 idle, 1 start-up, 2 search, 3 range at V_min, 4 range at V_max, 5 gain at V_L, 6 gain at
V_H, 7 trim, 8 acquire, 9 locked and 10 pump settle. Under manual override the sequence skips the search,
the range check and the gain measurement, and goes from the start-up wait through the pump settle wait to
acquisition with the override codes. The trim override is taken once, at the end of the start-up wait,
so a new trim override takes effect at the next restart. The band override is used for as long as
manual override is set.

Calibration sequence
--------------------

Each count uses the same handshake. The CLK domain opens a window for W cycles, and a two-flop
synchroniser carries it into the counting domain, whose counter runs while the synchronised window is
open. When the window closes, the counting domain holds the count and toggles a done flag, which crosses
back through two flops. The count has been stable for at least one edge of its own clock before the flag
toggles, so the CLK domain reads it once the flag has crossed. If the flag does not arrive within twice
the window from its opening, the count is taken as zero, which covers a stopped oscillator. PRE is
counted in whole cycles and FB in half cycles.

The band search starts at band 8 with VCTRL forced to V_mid. Each step sets the next bit, MSB first,
waits 8 cycles, counts PRE over W_s = 256 cycles and clears the bit again if the count is below the
threshold (the band is too slow). A band at 16 times the reference counts exactly W_s, so the search
keeps the slowest band that counts at least 255. The kept band runs at most two counts (31 MHz) slow
at V_mid, and because the next slower band read less than 255, at most one band step less one count
(32 MHz at band 8) fast. A threshold of 254 kept a band 46 MHz slow in a few percent of window phases,
close to a whole band step of error.

At band 0 or 15 alone, the logic forces V_min and then V_max, waits 64 cycles at each and counts PRE over
W_s. ERROR is raised when the count at V_max is below W_s or the count at V_min is above it. The sequence
goes on and the loop is still closed at that band, but it cannot lock there.

The gain measurement forces V_L, waits 64 cycles, counts FB half cycles over W_g = 512 cycles, and does
the same at V_H. D is half the difference of the two counts with halves rounded up (zero if negative).
One count of D is one FB period, and D is 128 times the frequency difference over the reference, about
60 at tt with the tables below.

A count of whole FB cycles is off by up to one cycle, depending on where the window's CLK edges fall in
the FB cycle. The two windows fall at unrelated FB phases, so their difference could move by two counts.
The FB counter therefore also takes the window through a two-flop synchroniser on the falling edge of
FB. The one that sees a change of the window first tells whether the CLK edge came while FB was high or
low, and the count is the number of FB edges of either direction between the two CLK edges: twice the
rising edges, one more if the window opened while FB was high, and one less if it closed while FB was
high. Each count is then off by less than one half cycle, so D moves by at most one count with the FB
phase. Each synchroniser decides only for its own edges, so the count stays whole when either goes
metastable.

The half cycles are equal only for a 50% duty cycle of FB. A duty cycle 1% off (40 ps at 250 MHz)
widens each count's error by 0.02 half cycle, which lets D spread by two counts in a narrow band of FB
phases. The duty cycle of FB at the divider output has not been measured.

Windows of 1024 cycles with D halved would also hold D to one count, but they add 1024 CLK cycles,
16.7 us at 61.25 MHz, and take the lock time to about 63 us. Starting and stopping the count on FB edges,
or sharing one FB count between the windows, leaves each window's end at a CLK edge that falls at any
FB phase. A reciprocal count, CLK counted over a whole number of FB cycles, is quantised to one CLK
period, four FB periods.

The trim picks the code whose pump current times D lies nearest TRIM_TARGET. The pump gives (20 + 3 x
code) x 8.25 uA, so code k wins over k - 1 once (37 + 6k) x D is at most twice the target. One adder
steps through the fifteen products in 15 cycles. The target of 2300 puts tt on codes 6, 6 and 5, ss on 9,
9 and 8 and ff on 6, 5 and 5 at 245, 250 and 255 MHz, with f_c of 3.70 to 4.28 MHz over the corners on
the pump's gain at lock and the 4.42 kohm, 49.1 pF filter (model bench, CI of 5861f43). This
rests on D of 59, 60 and 64 at tt, 48, 49 and 51 at ss and 62, 65 and 66 at ff in the model bench at a
5 ps step (schematic fits with the saturated steering pump, 2026-12-24). The codes in use step by 6.4 to
8.6% of their current, above the plan's 7.5% at tt and ff, because the pump now delivers its held charge
and the unit was sized for a pump that delivered about 0.77 of it. A smaller unit would bring tt back to
the middle of the table (design review T3). A D of zero, from a stopped FB, takes code 15.

TRIM takes the code on the edge after the trim ends, with the pump off and VCTRL still forced to V_mid,
and both stay so for 13 CLK cycles after TRIM changes (204 ns at 63.75 MHz). A code change switches
source and sink units on and off, 24 on and 21 off from code 7 to 8, and kicks the pump's bias nodes PB
and IU as an enable does. Enabling the pump on the same edge would put that kick, with the up and down
currents off their match for tens of ns, on the start of acquisition. TRIM can change only while CP_EN
is low and SEL is not 0, one edge after both, so a restart after a loss of lock returns it to code 7
behind vforce.

======================= ========== =============== ===============
Step                    CLK cycles us at 63.75 MHz us at 61.25 MHz
======================= ========== =============== ===============
reset release           2          0.03            0.03
start-up wait           64         1.00            1.04
band search, 4 x 269    1077       16.89           17.58
range check, 2 x 325    650        10.20           10.61
gain, 2 x 579           1158       18.16           18.91
trim                    17         0.27            0.28
pump settle             13         0.20            0.21
acquisition, 2 x 262    524        8.22            8.56
to LOCK, no range check 2855       44.78           46.61
to LOCK, end band       3505       54.98           57.22
======================= ========== =============== ===============

Each window adds about five cycles for the done flag to cross (three edges of PRE or four of FB, then
two of CLK). The range check runs only at band 0 or 15, where the target is near the edge of the bank.
The model's lock time is counted from reset release until the phase error settles, which can be before
LOCK rises at the end of the two acquisition windows. The model bench runs this sequence with the RTL in
the loop (d_cosim) at 245, 250 and 255 MHz: the pump is enabled 36.56 to 38.07 us after reset release
and the phase error settles within 0.47 to 1.01 us more, 38.706, 38.874 and 38.709 us at worst at tt,
ss and ff (model bench, signoff sim, 2026-12-25; doc/design_notes.rst, Cold start with the logic in
the loop).

Trim table
----------

==== ======= =============== ================ ===========
Code I_cp uA Share of code 7 Step from code-1 D range
==== ======= =============== ================ ===========
0    165.00  0.488                            107 and up
1    189.75  0.561           15.0%            94 to 106
2    214.50  0.634           13.0%            84 to 93
3    239.25  0.707           11.5%            76 to 83
4    264.00  0.780           10.3%            69 to 75
5    288.75  0.854           9.4%             64 to 68
6    313.50  0.927           8.6%             59 to 63
7    338.25  1.000           7.9%             55 to 58
8    363.00  1.073           7.3%             51 to 54
9    387.75  1.146           6.8%             48 to 50
10   412.50  1.220           6.4%             45 to 47
11   437.25  1.293           6.0%             43 to 44
12   462.00  1.366           5.7%             41 to 42
13   486.75  1.439           5.4%             39 to 40
14   511.50  1.512           5.1%             37 to 38
15   536.25  1.585           4.8%             0 to 36
==== ======= =============== ================ ===========

The D ranges follow lib/calibration.tcl at the reset TRIM_TARGET.
The plan asks for 0.5 to 1.6 times nominal in steps of at most 7.5%. The pump's legs (a 165 uA base and
binary legs of 24.75, 49.5, 99 and 198 uA) give equal 24.75 uA steps, which are 7.5% only at 330 uA, so
the steps are 7.9 to 15% below code 8, where calibration now picks tt. No 4-bit trim can meet the plan
as written, because 15 steps of 7.5% span only 2.96 to 1 against the 3.2 to 1 from 0.5 to 1.6. Steps in
equal ratio of about 8.1% would span it.

Lock and loss of lock
---------------------

After the pump settle wait, SEL goes to 0 and CP_EN rises on the same edge. The lock detector counts PRE
over windows of 256 cycles and raises LOCK after two windows in a row with the count within one of 256. While locked it counts over
windows of 1024 cycles and clears LOCK at the first count outside 1024 plus or minus one. A locked loop
counts exactly the window or one either side, and one count in 1024 cycles is 3.9 MHz of oscillator
frequency, so a loop held 20 MHz off at the edge of its fine range reads five counts off. A loss of lock
sets the sticky bit and, with auto-restart set, runs the whole sequence again from the start-up wait.
Without auto-restart the detector goes back to acquisition.

If CLK stops, a watchdog in the PRE domain clears LOCK. The CLK domain toggles a heartbeat every fourth
cycle, slow enough to be seen by PRE down to 55 MHz, and the watchdog flags CLK as stopped after 64 PRE
cycles with no change. When CLK returns, the flag crosses into the CLK domain, which sets the sticky bit
and restarts the sequence. If PRE or FB stops, each count times out and reads zero, so the search ends at
band 0, the range check raises ERROR, D is zero and LOCK stays low.

Clock crossings
---------------

=========================== ========== ========== ==================================================
Signal                      From       To         Scheme
=========================== ========== ========== ==================================================
RST_N release               pad        CLK, PRE,  asynchronous assert, two-flop release in each domain
                                       FB
PRE window                  CLK        PRE        two-flop synchroniser
FB window                   CLK        FB         two-flop synchroniser on each edge of FB, the falling
                                                  one retimed to the rising edge half a cycle later
PRE done flag               PRE        CLK        toggle, two-flop synchroniser
FB done flag                FB         CLK        toggle, two-flop synchroniser
PRE count (12 bits)         PRE        CLK        held, read after the done flag has crossed
FB count (13 bits)          FB         CLK        held, read after the done flag has crossed
heartbeat                   CLK        PRE        toggle every fourth cycle, two-flop synchroniser
watchdog flag               PRE        CLK        two-flop synchroniser, and gated straight into LOCK
=========================== ========== ========== ==================================================

Verification
------------

The logic bench (benches/logic.tcl, `logic.*`) runs the RTL in Icarus around a model of the analog
blocks: per-band tuning tables f(VCTRL), vforce taps at V_mid, V_L, V_H, V_min and V_max, and a loop that
pulls VCTRL toward the lock voltage with a 300 ns time constant once CP_EN is high, held within the window
when the band cannot reach. FB and PRE come from the integrated oscillator frequency. The tables are
written by tests/cases/make_analog_tables.tcl from the oscillator bench's static points. V_L and V_H are
VDD/3 and 2 VDD/3, the loop bench's tt reading of about 0.6 and 1.2 V scaled with VDD, and V_min and V_max
are 0.4 V and VDD - 0.4 V.

The expected band, range result, D and trim come from lib/calibration.tcl on the same tables and
references. Where a count can fall either side of the threshold, both results are accepted. D must be
one of the readings the rules give for half-cycle counts at the whole numbers next to their expected
values. The cases are:

- references of 245, 250 and 255 MHz at tt, ss and ff, each held locked over four 1024-cycle windows;
- targets 85 MHz beyond band 0 and beyond band 15 at each corner (ERROR set, LOCK low);
- a stopped oscillator and a stopped reference, the reference at 250 MHz (code 7) and at 245 MHz (code 8,
  so the restart moves TRIM back to 7 and the relock moves it to 8 again);
- reset in the second search step, with every output checked while reset is held;
- manual override of band and trim;
- the loop drifted so that, with VCTRL at the window edge, it runs 20 or 45 MHz fast or slow;
- a target where band 8 at tt counts 253.06 at V_mid, as a band 46 MHz slow of 4.0 GHz does, at six FB
  start phases, four of them where a threshold of 254 kept band 8;
- the FB start phase swept over one FB period in 16 steps, D spreading by at most one count.

In every case the bench also checks the order of the outputs between CLK edges. TRIM may change only with
SEL not 0 and CP_EN low on both sides of its edge, CP_EN must rise at least once, and every rise must
come at least 13 CLK cycles after TRIM last changed. The bench table's held column gives the fewest
cycles from a change of TRIM to a rise of CP_EN in each case where TRIM changed.

The reset test (benches/reset.tcl, `reset.*`) holds RST_N low with PRE and FB stopped, releases it, reads
every register and starts the oscillator 5 us later, and counts the output bits that were ever unknown.

Results
-------

The logic bench on the RTL (signoff sim, 2026-12-24), with the tables from the oscillator bench's
schematic runs at tt, ss and ff.

====== ============= ==== ==== == =============
Corner Reference MHz Band Trim D  LOCK after us
====== ============= ==== ==== == =============
tt     245           7    8    62 46.6
tt     250           5    7    66 45.7
tt     255           4    7    68 44.8
ss     245           5    10   56 46.6
ss     250           3    9    60 45.7
ss     255           2    8    62 44.8
ff     245           9    8    64 46.6
ff     250           7    7    67 45.7
ff     255           5    6    71 44.8
====== ============= ==== ==== == =============

Every band, range result, D and trim agrees with the calibration rules on the same tables. At tt and
250 MHz, band 6 counts 253.7 at V_mid and is cleared, so the search ends in band 5 in all 16 FB start
phases (with the threshold at 254 it kept band 6 in all of them). With band 8 at tt counting 253.06
(244.390 MHz), the search ends in band 7 at all six start phases, while the same RTL with the threshold
at 254 kept band 8 in start phases 41 to 44 of 64, one PRE period in steps of 1/16 FB period. Targets 85 MHz beyond band 0 and band 15 end at that band with ERROR set and LOCK
low at every corner. A stopped oscillator ends at band 0 with ERROR set, D of zero and code 15. A stopped
reference clears LOCK 66 PRE cycles (67 at 245 MHz) after the last CLK edge, and the sequence runs again and relocks
when CLK returns, with the sticky bit set. A loop moved 20 or 45 MHz off, fast or slow, with VCTRL at
the window edge clears LOCK 1031 CLK cycles after the move, within the first hold window.

Every case passes. Over the 16 FB start phases, D reads 66 or 67 at tt and 250 MHz, a spread of one
count. The latest lock is 46.6 us after reset release, 0.2 us later than with the pump enabled on the
trim's edge. In the 21 cases where TRIM changes, CP_EN rises exactly 13 CLK cycles after the change,
with SEL at 1 and CP_EN low on both sides of every change, including the return to code 7 on a restart.
The order check was tried on scratch copies of the RTL with planted bugs. The earlier sequencer, which
changed TRIM on the edge that raised CP_EN and set SEL to 0, misses those 21 cases (held 0). A pump
settle wait one cycle short misses the same 21 (held 12). TRIM following the code on every edge misses
the 245 MHz stopped reference alone, where the restart returned TRIM to 7 on the edge that set SEL to 1
and CP_EN low. The reset test finds no unknown output bit.
