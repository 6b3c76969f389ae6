.. ==========================================================================
.. failures.rst   design failures met, their causes and fixes
.. ==========================================================================

Design failures
===============

Each entry is a failure seen in simulation while the first cut was built,
with its cause and the fix that went into the netlists or benches.

1. Code bits latched in the wrong state
---------------------------------------

At code 0 the tuning bench oscillated at the code 8 frequency. The operating
point had found bit 3 on with CODE3 low. The source banks bias each switch
drain from DB through rppd, and their switches go to VSS, so an on switch loads
DB. With the gate line D taken from DB, DB low turned the switches on, which
held DB low: a second stable state. D now comes from its own inverter pair
driven by CODE, and the DB inverter is wider, so the loop no longer exists.

2. Bench parameters read before the sign-off override
-----------------------------------------------------

Derived parameters (each code bit as a ``.param`` of ``code``) were evaluated
where they stood, before the sign-off run appended ``.param code=N``, so every
run simulated the default code. The bit expressions now sit inside the source
values, which ngspice evaluates after every ``.param`` line.

3. Code steps settled too slowly for the stepped benches
--------------------------------------------------------

Stepping codes inside one transient, code 8 read higher than code 7. The gate
line inverters (0.5 um) took over 10 ns to swing 224 um of switch gates, and
the 21 kohm drain feeds of the two large bits gave 5 ns time constants, so the
bank had not switched when the frequency was taken. The gate line stage is now
2 um and 4 um, and bits 2 and 3 have 5 kohm feeds, which cost under 3% of tank
loss, so every bit settles within 1.3 ns.

4. A failed operating point gave a quiet macro to the harmonics sweep
---------------------------------------------------------------------

The .ac sweeps of the first state read a macro with VDDC at 0 V. Gmin and
source stepping had failed, and ngspice fell back to a transient operating
point at t = 0 without an error. A warm-up ``op`` now precedes the sweeps, and
the post-processor reads back VDDC and the code from the bank lines at every
state and fails the run if either is wrong.

5. Power-down current drifted for microseconds
----------------------------------------------

After a burst the supply current fell from 1.59 to 1.36 uA between two 200 ns
windows at the fast corner. VDDC floated down through the core's subthreshold
current with 10 pF on it, and the header's leakage moved with its drain
voltage. An NMOS in the header cell now pulls VDDC to VSS while EN is low, so
the sleep state is defined and the header sees its worst-case drain voltage.

6. Header leakage and drop cannot both meet their budgets
---------------------------------------------------------

A 30 mV drop at 6 mA at the slow corner needs about 5 ohm, and the sweep of
length, finger width and stacking at the fast corner and 105 C gave no device
under about 0.78 uA of leakage at that resistance. A two-high stack gives the
same leakage for the same resistance from L 0.3 um up and four times the gate
charge. The header is one PMOS of 720 um at L 0.2 um (28 mV at slow, 1.10 uA at
fast) instead of the planned stack, and the power-down row is held by the
macro's total (1.56 uA at fast in the sign-off run, 1.10 uA of it in the
header).

7. Bias restart problems in the driver and bias cells
-----------------------------------------------------

While the IREF restart was built, these were met and fixed: 1 um source
switches in the restart comparator moved its trip by about 30 mV (widened to
4 um); an L 0.13 PMOS mirror in it gave 12 to 44 mV of corner-dependent offset
(L 1 now); the ramp copy's drain jump of about 0.8 V kicked NBIAS up by 6 to 8%
at fast (a 24 fF capacitor to DONE_B cancels it); a slow timer tail drew
0.5 uA (a snap-back PMOS ends it); NMOS logic at L 0.5 leaked 26 nA/um at fast
(L 0.13 now); the precharge follower's drain switch leaked 55 nA with IREF off
(two stacked devices now).

8. EN to RAIL_OK is 11.0 ns at the slow corner
----------------------------------------------

The wake-up bench of the sign-off run gives 10.98 ns at slow. The 10 ns
budget includes restarting the bias from a reference that sleeps with the
macro. At 1.14 V and -40 C the precharge source is squeezed, so NBIAS
stops about 55 mV short and the pin current must lift it past the detect
threshold at 10 to 20 mV/ns. Not fixed in this cut. The start-up and wake-up
rows still hold with it, since their budgets absorb the extra nanosecond.

9. Differential source peak too broad for a 3 dB band
-----------------------------------------------------

At the enabled operating point the pairs' transconductance loads the source
resonators to a loaded Q near 2, so the differential impedance stays within
3 dB of its maximum beyond 2.4 to 3.6 F0 and its band centre is undefined. The
peak itself sits within 6% of 3F0 at tt. With the core off the same network
shows the two designed humps with a closed band. Not fixed in this cut; the
row is pending with the peak figure.

10. READY rose inside the detector reset
----------------------------------------

At large amplitude the rectifier's output crossed the threshold while the
detector was still shorting DET to REF, because the short let through a few
millivolts of the coupled swing, and READY rose before the reset was over.
The comparator's READY gate now takes the detector's ARM, the end of its
reset, as a fourth input, so READY can't rise while the reset holds.

11. READY came before the frequency had settled
-----------------------------------------------

The wake-up bench read a settling error of 6285 ppm at READY at the typical
corner. The varactor feeds' time constant was 4.4 ns and the detector reset
ended 9 ns after RAIL_OK, so the varactor bias was still moving when READY
rose. The feeds are now rppd of 12 um (about 2.1 ns with the coupling
capacitors), and an 80 fF capacitor delays ARM; the error fell to 45 to
77 ppm at typical.

12. Comparator glitch while the bias started
--------------------------------------------

With the second stage's mirror on the DET side, the mirror lagged its output
while NBIAS rose, the stage read above threshold for a moment and READY
pulsed. Both mirrors now sit on the REF side, so a lagging mirror reads below
threshold and READY stays low.

13. Buffer drew current for hundreds of ns after a burst
--------------------------------------------------------

With the pair's gates left at VDD in sleep, the tail node charged slowly
through the subthreshold pair and the supply current decayed over hundreds of
ns. The gate bias now goes to VSS with EN low.

14. Detector and comparator leakage at the fast corner
------------------------------------------------------

The L 0.3 followers leak about 21 nA/um at the fast corner and 105 C, which
alone took a large share of the power-down budget. Their drains are now
switched off by ENB, and every stage in both cells is held at a rail in sleep
through a small switch.

15. Detector offset at the end of reset
---------------------------------------

Releasing the short between DET and REF split its channel and overlap charge
between two nodes of unequal capacitance, so DET sat several millivolts above
REF after the release. Half-size dummy devices on both nodes, turned on one
gate delay after the short turns off, now take back that charge.

16. Buffer tail current short at the slow corner
------------------------------------------------

The tail's mirror ratio fell at the slow corner because the diode's drain sat
far below the tail's drain. A 2.6 kohm drop in the diode's drain puts the two
near one voltage, so the 18:1 ratio holds there without a cascode.

17. Common-mode resonances drifted off 2F0 and 4F0 across the codes
-------------------------------------------------------------------

With single-ended source bits alone, the harmonics bench at tt put the PMOS
side's common-mode peak between 1.85 and 2.06 F0 and the NMOS side's between
3.98 and 4.24 F0 (7.4% and 6.0% worst errors), while the differential peaks
followed F0 within 3%. A code step moved the common-mode resonances about 2
and 1.3 times as far as F0. Each source bit is now split into a single-ended
pair and a series differential pair, which moves the differential resonance
alone, and the two source banks take their own split and fixed capacitors.
The worst errors at tt fell to 2.6% and 2.8%, with the differential peaks
within 3.5%.

18. Harmonics operating points failed at the slow corner
--------------------------------------------------------

At the slow corner every operating point of the harmonics sweeps failed
(gmin and source stepping, then the transient fallback), and at the fast
corner one state converged to a wrong solution with VDDC above VDD. The
operating points were found after the long transient, so Newton started from
an oscillating state. The sweeps now come before the transient, each state
starting from the last one's solution, and every state converges at every
corner.

19. Bank switches past the gate rating
--------------------------------------

The device stress figure of the tuning bench put 1.91 V across gate and drain
of the largest bank switch at the fast corner, code 0, and 1.84 V at tt. An
off switch held its drain and source at DB, which sat at VDD, and the tank
swing coupled through the bank capacitor added about 0.65 V on top. Each DB
line is now divided to about 0.55 VDD while the macro runs, with the
divider's foot switched by ENI so that it draws nothing in power-down. The
worst bank figure fell to 1.31 V at fast, and the source-bank switches, which
share the DB lines, from 1.56 to 1.27 V.

20. Divided bank lines settled too slowly at wake-up
----------------------------------------------------

With the first divider (27 and 33 kohm of rhigh) the wake-up bench at tt,
code 0, read the frequency at READY 1408 ppm from its final value, against
73 ppm with the lines held still. In power-down the DB lines sit at VDD, and
at wake-up they fell to their divided level with a time constant near 14 ns,
set by the divider against the bank nodes behind the feed resistors. The
divider is now 2.6 and 3.1 kohm of rppd, about 200 uA for each line that is
high, and the frequency at READY is 73 ppm off at tt and 100 ppm at slow,
code 0.

21. A falling VTUNE step settled slowly in the warm tuning bench
----------------------------------------------------------------

With the tuning bench started near its final amplitude and each state cut to
6 to 8 ns, the state read after VTUNE fell from 1.0 to 0.2 V was 0.1% below
the value reached 16 ns after the step, while a rising step and a code step
had settled within 0.02%. The varactors leave inversion slowly. The four
states are now ordered so that VTUNE only rises (code k and k+1 at 0.2 V,
then k+1 and k at 1.0 V).

22. Warm-start buffer swing read low
------------------------------------

The buffer bench started near its final amplitude read 805 mVppd at its
first state 10 ns after the start, against 815 mVppd from the bench that
starts with EN, at tt, code 0. The tank swing was still creeping up. The
first state now lasts 14 ns and reads 813 mVppd.

23. Cross-coupled pairs past the gate rating
--------------------------------------------

The device stress figure put 1.81 V between gate and source of the NMOS pair
at the fast corner, code 0 (1.77 V on the PMOS pair, 1.70 V between gate and
drain), 1.69 V at tt and 1.57 V at slow. The sources swing below VSS and
above VDDC with the source resonators, so gate to source exceeds the
differential amplitude. The swing follows VDDC: lowering VDD from 1.26 to
1.20 V at fast lowered the figure by 95 mV. A 5 ohm resistor in the header
strap lowered it by 34 mV and a 10 ohm resistor in L3's centre-tap feed by
61 mV, the second at the cost of the 4F0 common-mode resonance's Q. Neither
spares the slow corner, where start-up needs the full VDDC, and the row stays
open. The fix in view is a regulated VDDC whose target tracks the pairs'
thresholds, which changes the architecture and needs its own review.

24. Off-grid rows in the drawn core
-----------------------------------

The first DRC run of the drawn core flagged contact, gate, via, contact-bar
and rppd rules around bank bit 1 and its feeds. The row centre was half of a
MIM side that is not on the 5 nm grid, so each rectangle edge snapped on its
own and fingers, contacts and cuts moved 5 nm against each other. Row centres
and MIM origins are now snapped before anything is drawn from them.

25. Gate pads under the minimum Metal1 area
-------------------------------------------

M1.d reported 45 contacted gate pads of 0.29 by 0.30 um (0.087 um2, below
0.09 um2). The pads are now 0.31 um wide.

26. Feed resistor end on a gate bar
-----------------------------------

M2.b flagged the far end of bit 3's feed resistor, which landed on the Metal2
row of the varactor gate bar. The gate bar now lies on the varactor centre
line, and the layout script stops if a feed end comes within 1 um of a bar.

27. Source strips left open in LVS
----------------------------------

LVS left one source strip unmatched on each of SP1, SP2, SN1 and SN2. The
Metal2 exits to the source risers started at the outer edge of the row, while
the source buses end one island pitch inside it. The exits now start at the
bus ends.

28. Harmonics sweeps found no vectors
-------------------------------------

Once the harmonics bench saved only the nodes it reads, every .ac sweep
failed with "no such vector". A ``.save`` that lists TP and TN also limits
the vectors of the operating points and sweeps. The source nodes, VDDC and
the bank lines are now saved too.

29. Bank lines held at 0 V in the tank sweeps
---------------------------------------------

The running levels of the bank lines were made with ``let`` after an
analysis, so they belonged to that analysis's plot and were gone when the
lines were tied to them, which tied the lines to 0 V. The vectors are now
made before the first operating point.

30. Source resonances off their harmonics with the pairs off
------------------------------------------------------------

Measured on the tank with the pairs off (design review, section 4), the PMOS
side's common-mode peak lies 7 to 12% above 2F0 at tt and moves less than F0
from code to code (2.08 F0 at code 0 to 2.20 F0 at code 15, VTUNE 1.0 V), and
the differential band does not close inside 2.4 to 3.6 F0 in most states.
The source banks were sized against the enabled operating point, where the
pairs' conductance pulled the peaks. They have not been resized yet, and the
three alignment rows are open.

31. Operating-point check of the harmonics bench failed at fast
---------------------------------------------------------------

At fast the harmonics bench stopped at its first state with the code read
back 0.10 off (0.101 at code 0, 14.908 at code 15). The bank lines sat
exactly on the macro's rails, but the check read them against the bench's
ground and the full VDD. The supply current, 8.5 mA at fast, lifts the
macro's VSS by 8.5 mV through the bench's 1 ohm ground wire and lowers its
VDD by as much, and the weighted sum of the four bits carries that offset
15 times. Each line is now read as a share of the code inverters' supply
above the macro's VSS, which leaves the tolerance of 0.1 in place. The core
counts as powered when VDDC is more than 0.7 V above VSS, a test that still
holds once the header limits the core current and VDDC sits near 1 V.

32. F0 read high after the step in which every bit flips
--------------------------------------------------------

States 8 and 24 follow the 7 to 8 step, in which every bit flips. With
1.3 ns to settle they read F0 1.2% high at slow and 0.19% at tt against the
same step held for 16 ns. F0 settles slowly after this step, most at slow.
Those two states now last 7.3 ns, which leaves under 0.05% at every corner.

33. Differential source band without a centre
---------------------------------------------

With the secondaries stacked at K23 0.3 (0.1 between opposite halves), the
differential resonances of L2 and L3 split into two humps near 2.6 and
3.2 F0, of similar height, and the 3 dB band ran past 2.4 to 3.6 F0 in most
states. The secondaries are now offset, with K23 at 0.15 and 0.05, and the
differential impedance at either source pair shows one peak.

34. Alignment bound and corner spread against the 6% rows
---------------------------------------------------------

The running pairs' capacitance moved the source peaks so far that the stated
bound alone took 2.3 to 3.8% of the 6%. Besides, the source banks are MIM,
whose capacitance moves by 10% either way with corner, while F0 at code 0
barely moves, so the source resonances move about 3.5% either way against
F0 between slow and fast, and VTUNE moves F0 by 2.5% with the sources
fixed. The secondaries are now low-impedance resonators. Their inductances
are cut to 0.25 of the first cut's and the source banks are enlarged to
match, with the switches three times wider (ws 3), and the bound is 0.4 to
1.2%. The banks are then trimmed so that fast (high, at code 0 and VTUNE
1.0 V) and slow (low, at the low codes and VTUNE 0.2 V) sit either side of
the target. The three rows pass at tt, slow and fast, by 0.05 to 0.4% at
the corners (harmonics runs h_*_a3).

The cost is a lower source impedance. The PMOS side's common-mode peak at
tt falls from 94 to 22 ohm at code 0, and the switched bits' Q at 2F0 from
about 13 to about 5. The secondaries also load L1 less, which raises F0 by
about 2% at code 0. band_top reads 10.04 to 10.08 GHz and band_bottom 8.45
to 8.74 GHz at tt, slow and fast (tuning runs t_*0 and t_*14). A source
capacitance with the tank's mix of MIM and gate capacitance would shrink the
corner spread, and is left for a later revision.

35. Current-limited header starved the slow corner
--------------------------------------------------

A diode on HG (112 um) that took the ramp current made the header a current
mirror, 3.7 mA at fast, and the pairs' stress fell to 1.56 V there. The
mirror's current fell with the corner (the ramp current is 0.58 mA at slow
against 0.74 mA at fast, and the header works near triode at slow), so VDDC
at slow settled at 0.97 V once oscillating and start-up at slow, code 15,
took 25.4 ns. The header is now driven fully on at slow and held by a
regulation loop only where VDDC reaches its level.

36. Regulation path turned the header on at EN
----------------------------------------------

With its series switch on ENB, the feedback device XFB conducted backwards
from HG into VDDC as soon as EN rose, because HG sat at VDD and VDDC at 0 V.
The header came on before the IREF detect, and at fast the core oscillated at
full swing before RAIL_OK (1.2 V at the kick). It would have done the same
with IREF absent. The switch now follows the ramp enable of the bias block
(RAMPB), so the path opens only once the ramp current runs.

37. RAIL_OK late at tt, early at fast
-------------------------------------

The first settled detect compared a header replica and a copy of XFB against
a weak sink whose current moved with the corner. At tt RAIL_OK came after the
core had started by itself, so the start-up bench found no rise, and at fast
it came on VDDC's overshoot, 48 mV above the oscillating level with 0.6 pF of
compensation. The sink is now an IREF copy, the replica trips only below
about 0.3 V on HG (a fully-on header), and the compensation is 1.5 pF.

38. Enabled operating point found VDDC near 0.3 V
-------------------------------------------------

With the regulated VDDC, the harmonics bench's enabled operating points at
tt (state 7) and fast (state 3) converged to VDDC at 0.51 and 0.33 V, and
the bench stopped at its check that the core is powered. The loop bench at
slow did not converge at all. The bias block's ramp latch can settle either
way in a DC solution, and with it unset the regulation path is open. A node
set on VDDC, HG and the latch served the loop bench, but the harmonics bench
still landed unset at some states, so there the latch is tied through 1 ohm
to the state that its logic holds (set with EN high, reset with EN low) for
each DC solution, and let go for the transient. Released between the two
sets of operating points, it left every operating point with EN low
unconverged at slow. Tied, those operating points still failed at slow,
where the off devices leave some nodes all but floating at -40 C; a shunt of
1 Tohm from every node to ground (rshunt) lets them converge.

39. RAIL_OK before VDDC settled in the sign-off run
---------------------------------------------------

With the resized source resonators and the merged-finger core, VDDC rose
more slowly near its level, and RAIL_OK came 21 to 29 mV below VDDC's
oscillating level at tt and fast (row rail_ok_vddc, clean-clone run before
this entry), when the copy of XFB carried 40% of its share. The sink now
takes 65% of that share (14 uA), and the start-up runs read 0.6 to 8.5 mV at
every corner, with start-up at slow, code 15, at 22.5 ns.

40. Two sign-off runs stopped without a figure
----------------------------------------------

In the clean-clone run after entry 39, the power-down bench at fast stopped
at 6.3 ns with the time step too small (node vdd_l), and the loop bench's
operating point at slow did not converge; both had run in the run before.
The power-down bench had taken a 1 ns maximum step to save CPU time, which
the wake-up edges of the burst could not follow, and it is back at 20 ps.
The loop bench now has the same 1 Tohm shunt as the harmonics bench.

41. Power-down current at code 0
--------------------------------

The power-down bench runs at code 15, where it read 1.90 uA at fast. At code
0 the same bench read 5.65 uA (a single run at fast, outside the sign-off),
4.2 uA of it in the code drivers' branch. With EN low the DB lines sat at
VDD, so every off source-bank switch had the full supply across drain and
source at 105 C, and the 96 um switches of bit 3 alone drew about 2 uA
through their 21 kohm feeds. The bias inverters are now NOR gates with ENI,
which take the DB lines to VSS in power-down. Code 0 then read 1.56 uA and
code 15 1.90 uA, and the wake-up settling at fast, code 0 fell from 208 to
64 ppm, because the lines now rise from VSS to their running level instead
of falling from VDD.

42. Wider stack in the code drivers stopped the harmonics bench
----------------------------------------------------------------

After entry 41 the alignment rows at slow moved closer to their limit
(cm_peak_2f0 5.958% to 5.994%). To make the DB lines' rising edge as strong
as before, the stacked PMOS of each bias gate was widened from 8 to 12 um in
one harmonics run at slow. Its transient stopped at the first time point with
the time step too small (node vdd_l), so the change was not kept and the
stack stays at 8 um. The margin is recorded as thin in the README.

43. Model blocks read the source resonators' ringing
----------------------------------------------------

The model's first driven blocks started their sine at full amplitude. The
source resonators rang at their own frequencies through the short read, and
F0 solved from the same drive moved by 0.3% with the end of the read window
(code 8 at tt). The drive now starts with a raised cosine over two periods,
after which F0 moved by 0.01% between four and eight periods of drive.

44. Second transient of one ngspice session lost the swing
----------------------------------------------------------

The model bench's transistor reference first ran both VTUNE ends in one
ngspice session, each transient from its own operating point. At code 8, tt,
the second one started from another operating point (VDDC 1.137 V against
1.124 V) and at the kick VDDC fell to -0.7 V, so the swing collapsed and was
still growing when the cycles were read, 0.5% off in frequency. Each end is
now its own deck, and a reference whose cycle amplitudes spread by more than
5% or whose frequency moves by more than 0.2% between the halves of the read
is a failed run.

45. Varactor gates settle slower than the model's read
------------------------------------------------------

The varactors' gate feed (6 kohm against about 340 fF) settles in about
2 ns, and their large-signal capacitance grew from 23.0 to 23.5 fF between
five and twenty periods of drive (code 8 at tt), about 0.1% of F0. The
varactors are now also driven alone for 30 periods, and the change of their
admittance from the core's read window to the end of that run is added to
the core.

46. First amplitude step overshot into a core without gain
----------------------------------------------------------

The amplitude search first took the core's fundamental current as fixed. At
code 8, tt, it stepped from 1.23 to 1.76 V, where the pairs no longer gave
gain (core conductance +2.8 mS) and the search stopped. The pairs' conductance
falls about as the seventh power of the amplitude near the balance, so the
first step now assumes the sixth, the next ones take a secant, and a core
without gain steps down by 20%.

47. Operating points of the model's bias
----------------------------------------

The model bench takes its blocks' bias from the macro's operating point. In
the first temperature sweep that point found the bias block's ramp latch
unset at tt, -40 C, code 8 and tt, 105 C, code 0, with VDDC at 0.65 and
0.37 V, and the amplitude search found no gain. The latch is now tied through
1 ohm to its running state, as in the harmonics bench, and VDDC below 0.7 VDD
fails the run. With the tie, the point at ss, -40 C, code 15 did not converge
until every node had 1 Tohm to ground, also as in the harmonics bench.

48. Injection train of the pn bench left a gap in the cycle
----------------------------------------------------------

The first tt run at code 8 stopped at the ISF fit with a gap of 139 degrees
between injection phases. The injection times were planned from the period
of a 2 ns run, which was about 0.3% shorter than the period once VDDC had
settled, so over the 200 cycles of the train the phases fell back by 0.35
cycle and each node's sixteen phases spanned only 240 degrees. Each node's
phases now step by 1.4/16 of a cycle, which covers the cycle for a drift of
up to 0.4 cycle either way, and the planning run is 2.5 ns long. The phases
are read from the perturbed run, so the uneven spacing only changes the
least-squares fit's weights.

49. Linearity check of the pn bench reads its neighbours' drift
---------------------------------------------------------------

The four sign-reversed injections at TP that check the linearity sat 2.4 to
6.4% of the ISF's peak above its fit at fast, code 8, while the fit's own
samples lay within 1.4%. Part of each charge reaches VDDC, whose slow
recovery moves the phase on by about 0.01 mrad a cycle for 15 fC at SP1,
so every reading carries some of its neighbours' drift, about 1% of the peak
for a 6 fC charge at TP. The four check phases came last in the train, all
with one sign. They are now phases 0, 5, 8 and 13, so their signs alternate.
Three of them moved (-1.3 to 5.1%), and the first, which follows a block of
its own sign, still read 6.4%. The figure is therefore printed as an upper
bound of the nonlinearity, and the dc terms of the node ISFs carry the same
error of about 1% of the peak.

50. No noise spectra from the pn bench's .noise deck
----------------------------------------------------

The device noise deck stopped at its first ``wrdata`` with "no such vector
onoise_spectrum". Each noise analysis leaves two plots, the spectra and the
integrated noise, and the second is the current plot afterwards. The deck
now names the spectra plot of each analysis (noise1, noise3 and so on).

51. Tuning states not settled after a code step
-----------------------------------------------

A tuning run at slow, code 7, with every state stretched to 12 ns (14 ns for
the VTUNE step) showed that code 8 was still 120 ppm above the frequency read
at 12 ns when 10 ns had passed since the step from code 7, and about 2% above
it at 4.5 ns, where the tuning bench reads it. With the bench's own state lengths the run read code 8
at VTUNE 0.2 V as 9.4158 GHz against 9.2183 GHz after 12 ns, and the overlap
as 7108% of a 4.7 MHz step. A VTUNE step alone, with no code step, was 200 ppm
off after 7 ns and 20 ppm off after 13.6 ns. Entry 3 had every bit settled
within 1.3 ns, before the later changes to the code drivers; which node now
settles slowly was not traced. The states were not lengthened, because the
rows at the affected codes keep a wide margin (code_overlap), and the node is
to be traced first.

52. Operating point of each tuning state in one run
---------------------------------------------------

To avoid the code and VTUNE steps of entry 51, each of the four tuning states
was run as a warm transient from its own operating point within one ngspice
run. With ``alter`` on the code and VTUNE sources between the runs, the
operating point at code 8 came out with VDDC at 2.28 V and the bank lines
below VSS (slow, code 7). With ``alterparam`` and ``reset``, the second
operating point failed (gmin and source stepping failed, then the time step
too small). The approach was dropped, and the tuning bench keeps its four
states in one stepped transient.

53. Wake-up runs at 8 ps ended without a figure
-----------------------------------------------

With the wake-up bench's step raised from 5 to 8 ps, the main runs at slow,
code 15, fast, code 0 and tt, code 0 ended with one to four time steps far
below the printed precision, so ``wakeup.txt`` held 101 ns two to five times
and the post-processor stopped at its check that time increases. The readers
of the transient files now drop the repeats of the last time. A repeat or a
fall anywhere else still stops the figure.

54. Wake-up settling moved with the step
----------------------------------------

With the wake-up bench at a fixed 8 ps, the settle figure at tt, code 15 read
130.6 ppm against 53.6 ppm at 5 ps, and at 6 and 7 ps it moved by up to 24
and 42 ppm at other points. The swing of TP - TN is far from a pure sine, and at
14 to 22 samples a cycle a linearly interpolated crossing moves with the
phase of the samples, which gave each cycle's frequency an error of up to
250 ppm at 5 ps and 950 ppm at 8 ps, and the 20-cycle windows keep part of
it. The post-processor now places the wake-up bench's crossings on a cubic
spline through the samples, and the figure then agreed within 4 ppm between
5 and 6 ps at seven points. At slow, code 0 it still fell from 99.7 ppm at
5 ps to 80.0 ppm at 7 ps and 79.0 ppm at 8 ps, which is the simulation's own
error, so the bench takes 6 ps.

55. Power-down burst with a coarse step
---------------------------------------

With the power-down bench's maximum step raised from 20 ps to 100, 200 and
500 ps (fast, code 15), the core started oscillating at 16.1 and 31.4 ns
instead of 12.5 ns, and at 500 ps not at all, because the truncation-error
control takes long steps while the seed is still small. The sleep current
read 1.8992 uA in the first two and 1.9125 uA at 500 ps, with the buffer's
branch 32% high. A bench node apart from the macro now rings at 9 GHz until
61 ns, which holds the step near 15 ps through the burst, and the core starts
at 12.6 ns with a 200 ps limit after it.

56. Transistor reference of the model bench without an operating point
------------------------------------------------------------------------

In the first clean-clone run with the model bench, three of its 48 runs
stopped (slow, codes 2, 4 and 7): the whole macro's operating point in the
transistor reference failed through gmin and source stepping, and the
transient then stopped with the time step too small (node vdd_l). The same
runs had passed while the bench was built, because the outcome depends on the
starting guess at -40 C. The reference now takes the 1 Tohm shunt from every
node to ground that the bias operating point and the harmonics bench already
use, and all 48 runs then completed (model_frequency worst 0.254% at slow,
code 0).

57. Frequency read before a code step had settled
--------------------------------------------------

The slow node of entry 51 was traced at slow, VTUNE 0.2 V, with a code step
held for 12 ns each way. On a step that turns bit 3 on, D3 reaches 0.98 V
only after 3 ns, and the bit's channel (BA3, BB3) then follows DB3 down
through the 5 kohm feeds with a time constant of about 2.3 ns. DB3 itself is
discharged through the divider and the small bias inverter, with a time
constant of about 4.3 ns, and the source banks' channels follow their DB
line through 21 kohm. The frequency read over 20 cycles was still 746 ppm
high 4.5 ns after the step from code 1 to 2, 764 ppm from 3 to 4 and 2.25%
from 7 to 8, and 141, 102 and 1701 ppm after 6.5 ns. A trial NMOS from each
DB line to VSS, gated by its D line, took the step from 7 to 8 to 540 ppm
after 6.5 ns, which is not enough alone, and the circuit was left as it is.

The harmonics bench read F0 3.8 ns after each step, and its F0 at slow stood
1070 to 2883 ppm above the model bench's settled transistor reference at
every even code (codes 2 and 12 the largest), against about 100 ppm at the
odd codes and within 1000 ppm at tt and fast, where both benches differ by
the reference's own drift. The alignment rows' worst states at slow are at
code 2, so those figures carried up to 0.19% of F0. The harmonics bench's
code states now last 7 ns (11 ns after the step in which every bit flips,
12 ns after the VTUNE step) and the tuning bench's states after a code step
10 and 9 ns, which cost about 10 and 15 CPU-min in the whole run.
58. No output from the pn bench's VDDC noise deck
--------------------------------------------------

The .noise of the whole macro at its balanced operating point stopped with
"Too many iterations without convergence", although an ``op`` in the same
deck converged. The noise input named was the supply source, which has no AC
value, and ngspice reported that as a failed analysis ("ac input not found"
once the operating point was given node sets). The deck now names a separate
1 ohm source with an AC value as the noise input, and the node sets were not
needed.

59. Gate pushing read from a single excursion
---------------------------------------------

After 10 fC at VGP (tt, code 8) the phase was still moving 8 ns later, and
the ratio of the frequency shift to VGP's excursion rose from 80 to over
300 MHz/V as the gate recovered. A fit of the phase against VGP's excursion
alone gave 110 to 300 MHz/V, depending on its window. The gate charge also
swings VTUNE through the varactors (10 mV at once, then 1.5 mV below its
level), and the bench's 5 kohm returns that over several nanoseconds. With
VTUNE's excursion as a further term of the fit, a 6 ns read gave 177 MHz/V
at VGP and -399 MHz/V at VTUNE, unchanged to 11 ns. The bench fits the
gates, VTUNE and VDDC together over its slow-node segment.

60. VDDC pushing lost between opposite charges
----------------------------------------------

With the pn bench's two VDDC charges of opposite sign, half a cycle and
8 cycles apart, the pushing that the slow-node fit gave at tt, code 8 moved
from -310 to -700 MHz/V as the cycles left out after each injection went
from 2 to 5. A charge at VDDC gives a fast excursion, which the fit cannot
tell from the injection's own phase step, and then an undershoot of about a
tenth of it that the loop returns over some 10 ns. Only the undershoot
carries the pushing, and the second charge cancelled the first one's. Both
charges now have one sign and follow the gate injections. The fit then gave
-341 MHz/V with a standard error of 19 MHz/V, the gates 176 and 172 MHz/V,
and VTUNE -400 MHz/V against the model's -369 MHz/V at 0.6 V.
61. VDDC noise deck with the header off
---------------------------------------

The first VDDC noise runs held the ramp latch with a nodeset, as the loop
bench does. At fast, code 8, gmin stepping dropped it and the operating point
had the header off (VDDC 0.27 V, HG 1.25 V), so the bench read 14.5 nV/rtHz
of an unregulated rail. Source stepping, taken only where the latch was lost,
found the right point there but failed at slow and at fast, code 0, and once
the noise analysis failed its own operating point after ``op`` had passed.
The latch is now tied through 1 ohm to its running state, as in the harmonics
and model benches, and the post-processor fails a run whose latch is reset or
whose VDDC differs after the noise analysis.

62. Reference filter on XFB's gate alone
----------------------------------------

With an ideal filter (a noiseless 1 Mohm and 1 nF) on XFB's gate, VDDC noise
at 1 MHz fell only from 19.3 to 15.2 nV/rtHz (vddc_noise bench, tt, code 8).
The ramp copy XCOPY takes NBIAS as well, and the ramp current sets XFB's Vsg,
so NBIAS reaches VDDC twice: 5.0 nV directly and 11.2 nV through the copy,
whose gm (8.6 mS) is 1.8 times XFB's. With the copy's gate filtered the same
way, 10.4 nV remained, mostly XFB's flicker noise (9.7 nV from 4.2 um2 of
gate), then XCOPY's own 3.1 nV and XFS's 1.7 nV.

63. Noise floor of the one-device regulator
-------------------------------------------

VDDC is NBIAS plus XFB's Vsg, so at 0.65 mA a Vsg of 0.68 V holds XFB's gm/Id
near 7 at any size (gm 4.7 mS). That leaves about 1.5 nV/rtHz of XFB's own
channel noise at VDDC, and the copy's current noise arrives divided by the
same gm. With both gates filtered ideally, XFB at 1024/1 um and an ideal
0.145 V shift in its gate to hold VDDC at 1.10 V, 2.29 nV remained at tt,
code 8 (XCOPY 1.63, XFB 1.29, XFS 0.75 nV), and a copy twice as wide made it
2.54 nV. Three times the ramp current (1.96 mA, with the copy, XRSW, XRAMP,
XFB and XFS three times as wide) and both gates filtered ideally also left
2.54 nV (XCOPY 1.92, XFB 1.56 nV). The 1.5 nV/rtHz set for code 0 needs a
regulator input stage with far more gm than one device at the ramp current,
and a quieter ramp current, which a filter cannot give.

64. Filter capacitor on NBIAS stopped the start-up
--------------------------------------------------

A real filter was built in the driver: rppd of 2 Mohm (0.5 by 3850 um) from
NBIAS to NBF, an NMOS capacitor of 1350/2 um (26.8 pF) on NBF, a 10/0.13 um
NMOS bypass gated by RAIL_PRE, XFB at 120/1 um and XFS at 240/0.2 um, with
XFB, XFBS and the ramp copy on NBF. VDDC noise at 1 MHz was 5.72 nV/rtHz at
tt and 5.20 nV/rtHz at fast (code 0), and the loop kept 91.6 and 89.1
degrees. The startup bench at tt never raised RAIL_OK (codes 0 and 15).
Through the bypass, NBIAS charged the filter and was at 0.27 V after 12 ns,
against 0.369 V at 6 ns without the filter, so the IREF detect's 11 ns timer
ended the precharge before NBIAS stood 22 mV above REF, and the ramp never
started. The same happened with 10 pF and with 3 pF (NBIAS at 0.36 V after
12 ns). The capacitor's gate leakage (4.3 nA)
also put NBF 8.4 mV below NBIAS through the resistor, and VDDC 18 mV low. The
filter was withdrawn and the cells are unchanged.

65. Filter resistor noise at a capacitance that start-up allows
---------------------------------------------------------------

With 3 pF, the 2 Mohm rppd alone gave 10.5 nV/rtHz at VDDC and the total was
12.8 nV/rtHz (tt, code 0): at 1 MHz it leaves sqrt(4kT/R)/(2 pi f C), 4.8 nV,
on NBF, close to NBIAS's own 5.8 nV. Holding NBF to 0.7 nV takes R C^2 of
about 9e-16 ohm F^2, for example 20 pF with 2.1 Mohm. Joined to NBIAS through
the bypass, such a capacitor settles through the 50 uA diode's 0.6 mS with a
time constant of about 33 ns, so NBF cannot have settled at RAIL_OK, some
8 ns after the ramp starts, and the error would stay on VDDC for the filter's
tens of microseconds.

66. XFB sized for flicker alone
-------------------------------

XFB at 120/1 um (120 um2 of gate) with XFS at 240 um, both still on NBIAS,
gave 19.4 nV/rtHz at VDDC (tt, code 0), no better than before. XFB's own part
fell from 9.7 to 3.0 nV, but its gm at L 1 um is lower, so NBIAS's path
through the copy grew (XDIO's part from 16.2 to 18.8 nV). VDDC also rose by
21 mV at tt and 48 mV at fast. The change was not kept.

67. Loop bench operating point with the ramp latch reset
--------------------------------------------------------

With the filter of entry 64 in the driver, the loop bench's operating point
at slow had the ramp latch reset (VDDC 0.33 V), and the row read 180 degrees
for an unregulated rail. The latch is now tied through 1 ohm to its running
state in place of the nodeset. On the present cells the bench gives the
figures it gave before (98.5, 180 and 86.5 degrees at tt, slow and fast, VDDC
1.1318 V at slow).

68. Regulated VDDC set the phase noise
--------------------------------------

With the supply term in the estimate, the pn bench read -105.2 dBc/Hz at
1 MHz at tt, code 8, of which the VDDC term was 71.5% (-106.7 dBc/Hz)
against -112.6 dBc/Hz for the tank and devices, and the 1/f3 corner rose to
1283 kHz. VDDC carried 19.3 nV/rtHz at 1 MHz at tt, 71% of its power from the
IREF diode through the ramp copy and XFB's gate and 26% from XFB (entries 61
to 67 and the VDDC noise record). A filter on XFB's reference stopped the
start-up and still left 5.7 nV/rtHz, and the one-device regulator's floor
lay near 2.3 nV/rtHz, against about 3.3 nV/rtHz for the term to sit 10 dB
under the rest at tt. The regulation devices (XFB, XFS and their sense copy)
were removed, and the header is a switch at every corner, as it already was
at slow. VDDC then follows VDD. At fast, code 0 the pairs' stress read
1.565 V against 1.65 V (1.28 V regulated), and the power at tt read 7.39 mW
(7.73 mW), because the ramp current no longer flows once the header is on.
The supply term read -136.1 dBc/Hz at tt, code 8, 24.8 dB under the rest.
VDD's own noise now reaches the core through the pushing, about -330 MHz/V
at tt, code 8, which the datasheet gives for the supply's designer.

69. VDDC pushing not read on the header switch
----------------------------------------------

With the header as a switch, the pn bench's two 300 fC charges at VDDC gave
a pushing of -222 MHz/V with a standard error of 158 MHz/V, and the bench
stopped, because VDDC recovers through a few ohms within a cycle or two.
VDDC now takes a 2 mA current for 1.2 ns, and the fit read -329.5 MHz/V with
a standard error of 6.4 MHz/V at tt, code 8, against -342 MHz/V from the
pushing bench's forced VDDC on the regulated macro.

70. RAIL_OK early at fast on the header switch
----------------------------------------------

With the header as a switch, the settled detect's PMOS against the IREF sink
tripped near 0.7 V on HG at fast, where VDDC was still 26 mV short of its
running level at RAIL_OK (code 15), and at fast, code 0 the core started by
itself while VDDC rose, 1.5 ns before RAIL_OK, so the start-up bench's
post-processor, which sought the rise after RAIL_OK, found none. An NMOS on
HG now holds HG_LOW low until HG is within about a threshold of VSS, which
moved RAIL_OK from 11.3 to 12.5 ns at fast and left VDDC within 4.5 mV there
(9.9 mV at slow, code 15, unchanged), and the start-up figure is sought from
EN on. The core starts by itself at fast and at tt, code 0, before the kick,
which the seed figure shows (1.49 V at fast, code 0).
71. Harmonics operating points lost at slow with a re-extracted core
--------------------------------------------------------------------

With the varactor feeds cut from 12 to 2.68 um of rppd, the harmonics bench
at slow stopped at the enabled operating point of code 4 at VTUNE 1.0 V (gmin
and source stepping failed, then the time step too small at node vdd_l), and
every later state of the run failed with it. Each of the 32 operating points
was then solved on its own at slow for eleven re-extracted cores. The original
core solved all of them, two only through gmin stepping. Of the cores with
feeds of 2.6 to 2.75 um and a fixed MIM of 6.3 to 6.34 um, six lost one or two
points, each at other codes, and the 12 um feeds with a 6.33 um MIM lost two.
The outcome at -40 C turns on small changes of the matrix, not on the feed.
The core takes the variant that solved every point (feeds 2.65 um, fixed MIM
6.34 um), and the bench's enabled operating points at slow stay fragile.

72. Alignment rows missed at slow after the varactor feed change
----------------------------------------------------------------

With 1.5 kohm varactor feeds (2.65 um) the harmonics bench at slow read
cm_peak_2f0 at 6.023% and cm_peak_4f0 at 6.010%, against 5.997% and 5.961%
with the 6 kohm feeds. Every source peak lies below its harmonic, and F0 at
code 0, VTUNE 0.2 V rose from 10.0475 to 10.0532 GHz, which raised each error
by about 0.05%. The feed's own small-signal share (its resistance and the
rppd's end capacitance behind the 198 fF coupling MIM) is below 0.02% of F0,
and the rest was not traced. The gates' DC level, which follows the amplitude,
now settles within each state, and it is a likely cause. The fixed MIM is now
6.34 um instead of 6.3 um, which lowers F0 at code 0 by 0.1%, and the slow run
reads 5.951%, 5.957% and 5.918% (dm_peak_3f0, cm_peak_2f0, cm_peak_4f0). At
fast, where the peaks lie above their harmonics, the worst rose from 5.195% to
5.278% (cm_peak_4f0).

73. Sleep current still falling after an aborted wake-up
--------------------------------------------------------

With EN falling 15 ns into a wake-up, the modes bench at tt, code 15 read
76.2 nA and then 71.4 nA of VDD current in the windows from 241 to 341 ns and
from 341 to 441 ns, and its post-processor, which took the power-down bench's
5% settling test, stopped. VDDC was below 5 mV 35 ns after EN fell, but the
logic, bias and comparator branches were still falling (57.5 to 49.5 nA,
18.2 to 6.4 nA and 12.7 to 3.5 nA from the 91 to 141 ns window on). The last
window of a falling current bounds its settled value from above, so the
aborted wake-up now takes a current that still falls and stops only on one
that rises by more than 5%. The run ends 285 ns after EN falls, where the
fast corner, the only one near the limit, reads within 0.7% between its two
windows.

74. Power-down current rose with the code
-----------------------------------------

The power-down testbench at fast read 1.794 uA at code 15 against 1.452 uA
at code 0, against a target of 1.6 uA that leaves margin under the 2 uA limit.
With EN low the D lines still followed CODE, so at code 15 every bank and
source-bank switch had its gate at VDD. Their gate leakage, about 28 nA for
each 96 um switch, came through the D stages' PMOS (207 nA for bit 3 alone),
and the code inverters' strap carried 459 nA against 117 nA at code 0. The D
stage's input is now a NAND of CODE and a local copy of ENI, so every D line
sits at VSS in power-down. The same testbench reads 1.449 uA at code 0 and
1.419 uA at code 15 (code inverters 114 and 84 nA, D lines within 5 uV of
VSS), and the header's 1.10 uA is now the largest share. At code 15 the D line
of bit 3 rises at wake-up and reached 99.9% of VDD 13.6 ns after EN at slow,
ahead of RAIL_OK at 16.7 ns. The NAND gates first hung on ENI itself, whose
added load moved RAIL_OK 30 ps and start-up 37 ps later at slow, code 15.
With the local copy start-up reads 22.50 ns there against 22.49 ns before the
change.

75. Fine range still near 1.7 steps with the first varactor cut
---------------------------------------------------------------

With the bank steps 15% larger, varactors of 25 um and 165 fF coupling MIMs
(both 17% smaller) gave a fine range of 1.71 steps at tt, 1.80 at slow and
1.59 at fast at the worst code (code 3 to 4), against about 1.6 aimed at tt.
The smallest fine range sits where bit 2 hands over to bit 3, whose step is
the largest, and the first cut was sized on the code 0 figures. The varactors
are now 23 um with 152 fF coupling MIMs (both 23% smaller than before the
change), and the tuning testbench reads 1.57, 1.65 and 1.45 steps there.

76. Alignment margin at fast after the bank change
--------------------------------------------------

With the new bank and varactors and the source resonators unchanged, the
harmonics testbench read dm_peak_3f0, cm_peak_2f0 and cm_peak_4f0 at 5.35,
5.33 and 5.43% at slow and 5.61, 5.64 and 5.82% at fast. Both corners gained
from the narrower fine range, which brings the two VTUNE ends of code 0
closer, but the source peaks stayed above their harmonics at fast by more
than they stayed below at slow. A tank-only sweep with both fixed source
MIMs 0.1 um larger moved each figure by about 0.3 to 0.4% (up at slow, down
at fast), so the PMOS side's fixed MIM went from 22.4 to 22.46 um and the
NMOS side's from 18.35 to 18.4 um. The harmonics testbench then read 5.50,
5.49 and 5.61% at slow and 5.42, 5.52 and 5.65% at fast.

77. Model and phase-noise benches stopped on a new .if in the bench ports
-------------------------------------------------------------------------

The mode-change testbench gave the bench ports an EN glitch variant under
``.if (tglitch == 0)``. The model bench resolves the ports' .if blocks itself,
because ngspice does not take them from an include, and it knew only warm,
sequence and guard, so every model, tuningmodel and pn run of the sign-off
stopped with "cannot resolve". The glitch variant sits inside the cold-start
branch, which a warm model deck drops, and the resolver now takes tglitch as
0. A unit test resolves the bench ports as they are.

78. Common-mode peaks read against bench ground
-----------------------------------------------

The harmonics testbench drove its probe currents from bench ground and read
the source nodes against it, so the bench's ground wire, the supply's return
and the bank-line holds' ties carried part of the probe current. At slow,
code 0, VTUNE 0.2 V, the PMOS side's common-mode impedance read 18.3 ohm at
12 GHz against 3.1 ohm seen from the macro's VSS, and its peak read 1.908 F0
with the pairs off where it sits at 1.862 F0. The bench passed cm_peak_2f0 at
5.49% while the resonator was 6.9 to 7.9% off. The probes, readings and holds
now refer to the macro's VSS, and on the same circuit the bench read
cm_peak_2f0 and cm_peak_4f0 at 7.878 and 7.604% at slow, with every peak under
its harmonic there and over it at fast by up to 3.81%. The re-trim was set by
tank-only sweeps at the F0 of that run, in four steps.

* Centre-tap feeds alone (L2C 0.02777 nH, L3C 0.00279 nH) centred both peaks
  at 5.82 and 5.89%, a spread of 11.49 and 11.65 points over the corners.
* The PMOS side's single-ended split from 4.55 to 5 moved its highest state
  at fast from code 15 to code 0 and cut its spread to 10.99 points.
* A larger NMOS fixed MIM with a shorter L3C, for a smaller share of the
  pairs' capacitance, widened the NMOS spread to 11.85 points, and a smaller
  one with a longer L3C narrowed it only by leaving the peak off centre. The
  spread follows the peak's place, not the mix of L and C, so the fixed MIMs
  stay.
* The NMOS side's split from 3.18 to 3.6 flattened the drift over the codes
  at slow (11.56 points), and 3.75 overshot it, with code 15 lowest. Its
  differential MIM from 3.07 to 2.92 um re-centres the 3F0 band.

With L2C 0.02758 nH and L3C 0.00275 nH the harmonics testbench reads the
three rows within 5.77% at every corner (README, section 3).

79. Tuning operating point lost at slow, code 13, after the re-trim
-------------------------------------------------------------------

With the re-trimmed source resonators the tuning testbench at slow, code 13,
stopped before its transient. Dynamic and true gmin stepping and source
stepping failed, and the transient's operating point went to NaN at every
node. An op analysis of the same deck solved at once, and so did the
transient's operating point with 1 Tohm from every node to ground, which the
harmonics testbench already takes for the same reason (entry 71). The tuning
testbench now sets rshunt to 1 Tohm. At slow, code 12, it reads every figure
as before to the last printed digit.
