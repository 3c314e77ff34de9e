Design failures
===============

Each note gives what failed, its cause and the fix. Runs named here were
made while designing, outside CI.

Tuning plan centred low
-----------------------

The first core, with 0.98 pF of fixed cap_cmim and a 120 um varactor, tuned
2.08 to 2.57 GHz at typical (schematic, exploration transient of the core on
a bench bias). The varactor's large-signal range was 0.25 pF, below the
0.30 pF taken from small-signal C-V, so the band sat near the top of code 0.
The varactor was widened to 150 um a side and the fixed capacitance cut, which
put the codes at 2.14 to 2.70 GHz with code 1 holding the whole band.

Loop gain read at the wrong frequency
-------------------------------------

A pair of 80 um a side gave 2.6 at 2.44 GHz but 2.0 at the resonance of code 3
at vtune 0.2 V (2.12 GHz), in an AC exploration of the core alone
(schematic), because the spiral's parallel resistance falls with
the square of frequency. The loop gain is now read at the tank's own
resonance in the ``loopgain`` bench, and the pair was widened to 200 um a side.

Tail leakage in power-down
--------------------------

The buffer's block bench showed 0.96 uA of leakage through its 72 um tail at
fast_hot with vbt at vss, so the pair's 192 um tail would have added about
2.5 uA, over the 2 uA power-down limit by itself. Subthreshold leakage of the
off tail at 1.32 V and 85 C is the cause. Each tail now stands on a
minimum-length foot switch gated by en, scaled with the tail like the bias
diode's own, which stacks two off devices in power-down. An operating-point
check of the 192 um tail at 1.0 V drain (ff, 85 C) gave 2.5 uA alone and
0.12 uA on its 192 um foot switch. The whole circuit now draws 0.70 uA in
power-down at fast_hot (``supply`` bench, schematic).

Mirror error from the foot switches
-----------------------------------

With foot switches under the tails and none under the bias diode, the tails
sat about 9 mV above vss, which took roughly 6% off the mirrored current (the
buffer's block bench fell from 0.89 to 0.84 mA at typical). The bias diode and
the fast-charge replica now stand on their own foot switches, scaled to the
same current density, so the mirror sees the same drop on both sides.

Tuning range thin at fast_hot
-----------------------------

In the whole circuit, the buffer, bias and wiring loads lowered every code by
about 70 MHz from the core-only exploration, and at fast_hot the total range
came to 18.7% against the 18% limit, with the chosen code 15 MHz from the top
band edge (``signoff sim`` of the tune bench, schematic). At 1.32 V the
varactor's gate-to-channel voltage at vtune 1.0 V stays near threshold, so its
range shrinks. The varactor went from 150 to 170 um a side and the fixed
capacitance from 0.66 to 0.60 pF, which gave 20.0% and 38 MHz at fast_hot.

Ripple on vtune
---------------

The varactor's channel charge moves at twice the oscillation frequency, and
with 1 pF of decoupling behind the loop filter's 10 kohm it rippled vtune by
tens of millivolts. Four 39 um squares of cap_cmim (9.1 pF) still left 17 mV
peak at tt and 22 mV at fast_hot (schematic, ``tune`` bench run per corner
while designing), against 10 mV. Eight 43 um squares (about 22 pF) brought it
to 7.5 mV at most over the corners and crossings on the schematic, and the
frequencies then lie within 0.14% of those with vtune driven from an ideal
source (tt and fast_hot, codes 0 to 3 at both ends, schematic).

Tune bench could not settle vtune
---------------------------------

With 22 pF behind 10 kohm, vtune settles with a time constant near 220 ns, so
the tune bench's step from 0.2 to 1.0 V in mid-run would have needed about
1.5 us a code. The bench now runs one transient for each code at each end,
with vtune settled in the operating point, and reads the frequency from 68 to
90 ns. Eight runs of 90 ns cost less than the four runs of 230 ns they
replace.

Band position against tuning range
----------------------------------

Two changes to the tuning plan came before drawing. The band top sat 35 MHz
above 2.4835 GHz at ff, 1.32 V, 85 C with wcs passives, and the range at
fast_hot was 20.0% against 18%, while code 3's bottom lay 200 MHz or more
below 2.400 GHz everywhere. The fixed capacitance was cut from 0.60 to 0.45 pF,
which gave 23.3% at fast_hot, a worst top margin of 217 MHz at that crossing
and a worst bottom margin of 107 MHz at ss, 1.08 V, 85 C with bcs passives, with
overlap of 48.8% or more (schematic, ``tune`` bench at the five corners and
six crossings).

Extracted core below the schematic
----------------------------------

The first extraction of the drawn core tuned about 3% lower than the
schematic (tt code 0 top 2.746 against 2.917 GHz) and left 19.4% of range at
fast_hot. Wiring accounts for about 60 fF differential on the tank, and the
rest comes from the devices. Magic writes each finger as its own transistor,
and the kit's PSP model gives a single finger about 0.8 fF more fixed gate
capacitance than its share of a device with ``ng`` fingers, 67 fF on one
varactor half (AC of 85 single fingers against one device with ``ng=85``).
The per-finger netlist is kept as the reference because it is what the
sign-off extraction holds. The fixed capacitance was cut again, from 0.45 to
0.38 pF, to re-centre the band on the extracted core.

Tank wiring capacitance
-----------------------

The first drawn core put about 152 fF of wiring on each tank net, six times
the estimate: long Metal1 and Metal2 buses over substrate (72 fF to vss), the
pair's source strap across the tank strips (42 fF to tail), and the varactor
buses. Diffusion contacts over half of each finger and tank buses on Metal1
only cut it to 115 fF a side. The extra resistance of the shorter contacts,
worked out by hand at under 0.1 ohm for each device, is not simulated because
the extraction is capacitance only.

Extracted transients ten times slower
-------------------------------------

With the core as Magic's flat netlist of about 570 single-finger
transistors, one tune transient took several minutes against under one
minute on the schematic, which would have put CI far past its aim. ``scripts/merge_fingers.py``
now joins fingers that share nets and parameters into one instance with
``m``, which the kit's model multiplies exactly (the AC tank capacitance of
the merged and unmerged netlists agrees to 0.1 fF), and signoff simulates
that netlist through the core's ``extracted`` key. A first version merged
fingers into one device with ``ng``, which lost the per-finger gate
capacitance above, and was replaced. Merged fingers share one mismatch draw
of width and length (4 nm and 2 nm sigma each), so the mismatch rows see more
geometric mismatch than the drawn fingers would. Threshold and mobility
mismatch scale with the total area as before.

One-shot too long at a crossing
-------------------------------

At ff, 1.32 V, 85 C with wcs passives the one-shot of the bias block lasted
41.6 ns, the tail landed 12.8% above final and settled within 3% only at
60.4 ns, against 60 ns (``bias`` bench in the crossings run). The one-shot's
rppd went from 70 to 60 um, which gave 55.0 ns there and at most 55 ns at the
corners and the other crossings.

Fault F1 after drawing
----------------------

F1 halved the tail in the pair's schematic. Once the benches simulate the
extracted core, that slip no longer reaches the tank, and LVS of the core
would catch it first. Drawing the half tail in the layout script as well broke
the layout's tail wiring (LVS found the tail shorted to vss). F1 now draws the
bias diode with two mirror units, a slip in a block that stays a schematic,
which halves every tail current and must fail ``loop_gain``.

Model drive with its common mode held
-------------------------------------

The first cut of the ``model`` bench drove tankp and tankn from two sources
on vdd in antiphase. With the common mode held still, the core gave 1.67 mA
of fundamental current at 0.845 V, where the oscillating core gives the
spirals 1.54 mA (an ammeter run on the spirals at tt, code 0, vtune 0.6 V).
The model's swing read 5% high and its worst frequency error was 0.67% at
tt. The drive is now one source across the tank with the spirals in place
for the common mode, and the core's current is read through ammeters on its
own side.

Varactor C-V as one step
------------------------

One tanh step fitted the core's small-signal C-V with a residual of 25 fF
differential, 2% of the tank capacitance, because the inversion-mode varactor
keeps rising slowly in strong inversion. The model takes two steps, which
leave 8 fF.

Model loss fixed in vtune
-------------------------

With one loss for every vtune, fitted at mid tune, the model's swing at
vtune 1.0 V was 10% above the core's at code 0 and 6% at code 3, and the
frequency error was largest there. The varactor's loss rises toward vtune
1.0 V, where the gate swings through threshold. The bench now drives every
code at each tune end as well, and the model carries the extra loss and the
capacitance that the small-signal C-V misses as parabolas in vtune. The
worst error at tt went from 0.67% to 0.39% in runs of the bench while
designing.

The model's frequency output is in GHz, so ngspice's default reltol let a
``.dc`` sweep of the model settle up to about 2 MHz off (0.08%) at slow_hot.
The model deck of the bench now sets reltol to 1e-7, and the band-select
bench's decks to 1e-6.

Phase-noise estimate without the tail
-------------------------------------

The first cut of the ``pnoise`` bench took F from ``.noise`` at the pair's
balanced operating point alone. There the tail's noise splits equally into
both drains and is common mode, so it reached the differential port at 1e-7
of the tank's loss noise, while in oscillation the pair commutates it. The
bench now reads the tail's own drain noise at 2 f0 from a copy of the
extracted tail devices at the core's bias and adds 1/pi^2 of it, the share
that the fundamental of the switching moves to f0. That adds 0.42 to 0.64 to
F and moved the worst estimate at tt from -115.84 to -115.25 dBc/Hz (runs of
the bench at tt while designing).

Excess noise at the fast hot corners
------------------------------------

In the first whole CI run with the ``pnoise`` bench, its own check stopped
the bench at fast_hot and fast_hot_wcs: in code 0 at vtune 1.0 V the noise
of the tank's devices other than the pair and tail was 1.32 and 1.28 times
the thermal noise of their loss, against a window of 0.8 to 1.2. The largest
share beyond the spirals came from the varactor's devices, whose channel
sits near threshold there. That noise is real, so it now counts in F, and
the check fails only when noise is missing (below 0.8). At fast_hot it adds
0.02 to 0.21 to F, and the worst estimate there is -114.87 dBc/Hz (a run of
the bench at fast_hot after the fix).

Model drives that missed the swing
----------------------------------

At first each tune end was driven at 0.85 and 1.25 times the swing found at
mid tune. At slow_hot the swing at one tune end lay above that bracket, and
the bench stopped with no drive bracketing the settled swing (a run of the
three corners while designing). Each tune end now gets three drives, at 0.85,
1.15 and 1.45 times, and the bench still fails when none brackets it.

Fault F2 as a varactor slip
---------------------------

F2 was first planned as the varactor drawn 17 um wide in all instead of
170 um, in the layout alone. The copy's extraction failed its match against
the schematic (signoff extract reported tankp and tankn shorted), so the
model bench could not have run and the fault would have counted as a crash,
not a catch. F2 is now every bank unit at a quarter of its capacitance in the
schematic and the layout alike.

Varactor loss hidden by the quasi-static card
---------------------------------------------

The kit's MOS subcircuits default to rfmode 0, a quasi-static PSP card with
no gate resistance and no non-quasi-static channel. On it the landed
varactor half (85 fingers of 2/0.5 um) had a Q of 400 to 1900 at 2.44 GHz,
so the tank's loss came from the spirals and the pair alone. On the kit's RF
card (rfmode 1) the same half has its Q minimum of 7.8 where the channel is
weakly inverted and 24% more capacitance at the top. One instance with
ng = 85 on the RF card reads Q 1.3, because the card's gate-resistance offset
is not divided among the fingers, so the RF card is used in the form ng = 1
with m = N, which Magic's extraction has once its fingers are merged and
which PSP's mult scales exactly. Every tank device (pair, varactor, bank
switches) now uses the RF card in its xschem leaf, and signoff's extraction
copies rfmode to every drawn finger whose gate net is an RF device's gate in
the schematic.

The half's capacitance and Q at 2.44 GHz, from ``benches/varactor_q.sp``
(``signoff sim benches/design.toml varactor_q --corner tt``, commit f360ac7):

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - 2/0.5 um x 85, rfmode 0
     - 2/0.5 um x 85, rfmode 1
     - 2/0.35 um x 96, rfmode 1
   * - 0.2
     - 1051 fF, Q 404
     - 1381 fF, Q 36
     - 1115 fF, Q 57
   * - 0.6
     - 950 fF, Q 448
     - 1246 fF, Q 20
     - 999 fF, Q 35
   * - 0.7
     - 858 fF, Q 496
     - 1121 fF, Q 13
     - 884 fF, Q 23
   * - 0.8
     - 605 fF, Q 704
     - 774 fF, Q 7.8
     - 568 fF, Q 16
   * - 0.9
     - 266 fF, Q 1601
     - 347 fF, Q 17
     - 318 fF, Q 51
   * - 1.0
     - 224 fF, Q 1900
     - 299 fF, Q 56
     - 298 fF, Q 99

Loop gain under 2 with the tank's real loss
-------------------------------------------

With the tank's devices on the RF card and the spiral's series resistance
given TopMetal2's temperature coefficient of 3800 ppm/K (the kit's process
specification, section 2.13, referenced to 27 C), the loop gain of the
landed core in code 3 fell to 1.93 at slow_hot, lowest at vtune 0.6 V where
the varactor's loss peaks (``loopgain`` bench over tune levels, extracted
core, commit 0581521 before its varactor change). The channel's
non-quasi-static resistance grows with the square of the gate length, so the
fingers were shortened from 0.5 to 0.35 um and 96 of them a side keep the
large-signal range. The loss at the peak fell to about a third (0.56 against
1.61 mS a half at slow_hot), the worst loop gain rose to 2.17 at slow_hot
and 2.93 at tt, and the lowest point moved back to vtune 0.2 V, where the
spiral's loss is highest. The tail and the pair kept their sizes, so the
supply current did not move. The band's later move down (below) took the
slow_hot figure to 2.11.

Off bank switches stalled the time step
---------------------------------------

On the RF card the first tune run at tt had not finished its first code after
18 minutes and was stopped. In every code with an off bank unit ngspice took
steps of about 0.25 ps, with a
quarter of them rejected, while code 3, with every switch on, stepped at the
4 ps limit. The off switch's non-quasi-static charges are far below the
default chgtol of 1e-14 C, and the truncation-error test held them to it.
With chgtol at 1e-13 C code 0 took 6.6 times fewer steps and its frequency
moved by 0.013% (2.566547 against 2.566874 GHz, tune transient at tt); code 3 did
not move. Both configurations set it in ``[spice] options``.

Forty nodes for each RF instance
--------------------------------

Each instance on the RF card adds about 40 internal nodes, and the merged
extraction held 15 RF instances, because end fingers and the finger that
Magic gives a whole shared diffusion differ in their junction areas. The
whole circuit went from 365 to 965 equations. ``scripts/merge_fingers.py``
now merges fingers that differ only in ad, as, pd and ps and gives the group
the mean of each, which keeps PSP's junction totals exactly. The RF devices
are now seven instances, the circuit 609 equations, and a step about 30%
cheaper.

Swing smallest at the varactor's loss peak
------------------------------------------

The start-up bench read the tank swing in code 3 at vtune 0.2 V, the end
with the most capacitance. With the varactor's loss on the RF card, runs of
the bench at tune levels from 0.2 to 0.85 V gave the smallest swing where
the loss peaks, 435 mV at 0.65 V against 455 mV at 0.2 V at slow_hot, and
592 mV at 0.75 V against 628 mV at tt. The peak sits about 0.45 V below the
varactor's gate at vdd. The tank_swing row now reads a ``swing`` bench at
vtune = vdd - 0.45 V, and the ``top`` bench takes its code-3 case there,
while the start-up time stays at 0.2 V, where the loop gain is lowest.

Supply ripple at mid tune
-------------------------

The first supply decoupling, 22 pF, was sized for about 1 mA at 2 f0 at the
centre tap. At the varactor's loss peak its channel charge adds several
milliamperes of common-mode current at 2 f0, and the start-up bench at
vtune 0.75 V read 10.6 mV of ripple on the vdd pin at tt and 8.7 mV at
0.7 V at slow_hot, against 1.6 mV at 0.2 V. The decoupling was doubled to
44 pF (sixteen 43 um squares), which gave 4.8 mV at tt and 6.8 mV at
fast_cold, and the supply_ripple row (10 mV) is read at the loss peak.

Band bottom thin at a crossing
------------------------------

With the 0.35 um varactor the band sat high: the crossings run at commit
a058e26 put code 3's bottom at 2.3485 GHz at ss, 1.08 V, 85 C with bcs
passives, 51.5 MHz below the band, against the 60 MHz kept beyond each band
edge, while the top had 305 MHz or more to spare. The fixed capacitors went
from 11.2 to 12.0 um squares (0.38 to 0.44 pF differential), which gave
92.2 MHz there and 144 MHz at fast_hot. The lower resonance costs spiral
loss, and the loop gain at slow_hot fell from 2.17 to 2.11.

CI time on the RF card
----------------------

After the chgtol fix the RF card still made each step about 1.2 times dearer
than the quasi-static card, and an estimate from single-bench runs put the
whole CI near 45 minutes. The decks hold Newton's reltol at 1e-4, and the
truncation-error test was the limit on the step in oscillation. With trtol
at 70, which tests the truncation error as the default reltol of 1e-3 would,
the tune bench at tt took 57% of its time, its frequencies moved by 0.04 to
0.06%, the pnoise estimate moved by 0.05 dB and the model's worst error from
0.19 to 0.23%. Benches also run only as long as their windows need (the tune
bench 54 ns, start-up 160 ns, swing and top 130 ns, stress 100 ns), and the
stress bench runs at the fast corners alone, where every one of its rows is
judged.

The first whole CI run after these changes (commit 2049585, fresh clone)
still took 43 minutes: 23.5 for the rows and 19.6 for the planted faults.
signoff gives each fault the cores over the number of faults, so the model
bench under F2 ran its six corners two at a time. ``make signoff`` now runs
signoff with three times the machine's cores, so that F2's corners run at
once, and the model bench's drives step at 4 ps instead of 2 ps, which took
its run at tt from 6.1 to 4.7 minutes with its worst error at 0.44% (0.47%
before).

Model drives short of the swing at slow_cold
--------------------------------------------

With the varactor's loss peak at mid tune, the settled swing at each tune
end lies further above the mid-tune swing than before, most where the
spiral's loss is lowest. At slow_cold the ``model`` bench stopped with no
drive bracketing the settled swing at 0.85, 1.15 and 1.45 times the mid-tune
swing (the excess current was still positive at 1.45). At fast_cold, where
the spiral's loss is lowest, even the mid-tune swing lay at the top drive of
1.0 V. The mid-tune drives now reach 1.2 V, each tune end is driven at 0.8,
1.15, 1.5 and 1.9 times the mid-tune swing, and the bench still fails when
none brackets it.

Model amplitude at slow_cold
----------------------------

With the varactor on the RF card the model's worst frequency error at
slow_cold rose to 1.022%, in code 0 at vtune 1.0 V, where its swing was
188 mV high (``model`` bench, commit a058e26 with the widened drives). The
tune-dependent loss was one parabola for every code, the mean of the four
codes' losses at each fit level, while the varactor's loss at a tune end
moves with the code's frequency and swing. Each code now carries its own
departure from that parabola (parameters g_var1_code0 to g_var2_code3 of the
Verilog-A model). The agreement is still judged at the model's fit points,
which the next piece of work replaces with a grid of unfitted tune levels
(``signoff/pending``, review_R27 and review_R36).

Phase-noise bench stopped on the bank's divider
-----------------------------------------------

In the CI run of commit 1a55b6a the ``pnoise`` bench gave no figure at tt
and slow_hot: its small-signal deck, which runs on ngspice's Sparse 1.3
solver because KLU breaks the noise analysis, printed "singular matrix" on
the inner nodes of the bank's new off-state divider, ten rppd in series,
and the bench takes any such line as a failed run. The analyses completed,
but a run that warns is not a run. The deck now sets ``rshunt=1e12``, 1 Tohm
from every node to ground, which clears the zero pivot and moves the
admittances and noise densities by a few parts in a million (a copy of the
tt deck with and without it, outside CI); tt gave -118.31 dBc/Hz after it.

Out-of-reach rows without their records
---------------------------------------

The same CI run (commit 1a55b6a) ended ``SIGNOFF FAIL`` on the three rows
that carry ``out_of_reach``: their entries were sentences describing the
attempts, and ``signoff`` takes each entry as the path of an attempt's
record and found no such file. Each attempt now has its own record under
``doc/attempts`` (what was changed, the run, the figures and whether it was
kept), the rows name those files, and the configuration ends
``SIGNOFF OPEN`` on them.

Model loss from the small-signal conductance alone
---------------------------------------------------

The model's varactor loss was a parabola through vtune 0.2, 0.6 and 1.0 V
(review R36), which missed the RF card's loss peak between them. Taken
instead from the C-V sweep's own AC conductance, tabled at 0.1 V of gate to
channel voltage and averaged over the swing, it still fell short: drives of
the extracted core at tt (code 3, 2.35 GHz, 0.58 V, commit f17739c, outside
CI) lost 0.77 mS to the varactor at vtune 0.85 V, where the swing-averaged
small-signal conductance is 0.10 mS. The swing crosses the varactor's
threshold there, and the large-signal loss is two to five times the
small-signal one. The model keeps the AC table and adds a large-signal
table in vtune, 0.1 V apart, each code its own.

Model capacitance from drives between its fit points
----------------------------------------------------

The large-signal tables were first read from drives of the core across the
tank at each fit level (commits 458dcec to 059dea0). At slow_cold, code 3,
the drives put the capacitance at vtune 0.8 and 0.9 V 0.33 and 0.18% (in
frequency) off the core's own oscillation, which the model bench's core runs
gave as 2.3827 and 2.3980 GHz, and interpolating the drives' capacitance
beyond the model's own varactor term instead of the whole made it worse
(0.40% on the grid). The tables now come from the core running free at
every code and fit level, the drives at mid tune giving only the current
and the pair's capacitance against swing; the worst error on the grid fell
from 0.32 to 0.16% at slow_cold (``model`` bench, commit 26b5b29).

Model gain at slow_cold above the band
--------------------------------------

The row model_gain asks that the model's tuning curves rise from vtune 0.2
to 1.0 V at every code. At slow_cold the model's smallest gain is negative
in code 2 near vtune 0.895 V, at 2.52 GHz, 37 MHz above the band's top.
There the core itself is flat: its own runs (the model bench's core run,
slow_cold, code 2, vtune 0.8 to 1.0 V in 25 mV steps, commit 26b5b29's
bench outside CI) gave 2.52053, 2.52067, 2.52067 and 2.52130 GHz at 0.825,
0.85, 0.875 and 0.9 V. The varactor's loss falls as vtune rises, the swing
grows from 0.79 to 0.90 V, the pair reaches triode and its capacitance
rises, and that cancels the varactor's own tuning. A model that follows
the core to 0.1% between fit points 0.1 V apart moves 2.5 MHz, which is a
gain of about 50 MHz/V over a few tens of millivolts, so it cannot hold a
gain above zero where the core's is zero. Four attempts:

1. Large-signal tables from drives at each fit level: -46.1 MHz/V, code 3
   at 0.895 V (``model`` bench at slow_cold, merge of main into the model
   work, 2026-12-25).
2. The drives' capacitance interpolated beyond the model's own varactor
   and pair terms: -46.5 MHz/V, code 2 at 0.895 V.
3. Tables from the core running free at every fit level: -52.2 MHz/V,
   code 2 at 0.895 V, with the grid's frequency error down to 0.16%.
4. The pair's capacitance against swing from nine drives 0.1 V apart
   instead of five: -48.9 MHz/V at the same place, a minute longer a
   corner; not kept.

In the CI run of commit e14779a the model of attempt 3 also dips in code 3
at slow_cold, to -3.4 MHz/V at 0.895 V and 2.398 GHz, 2 MHz below the band,
where the core's own gain is about 160 MHz/V (2.39395 and 2.39795 GHz at
0.875 and 0.9 V): there the dip is the model's own, from its error between
fit points (0.16% at 0.85 V on the grid). Within the band the model's
smallest gain is 34 MHz/V (fast_hot, code 1, vtune 0.205 V), and outside
slow_cold it is positive everywhere. model_gain names the records of
attempts 1 to 3 (``doc/attempts``) in its ``out_of_reach`` and stays in
``signoff/pending``, printed as unmet with its figure. The flat stretch in
code 2 is the circuit's own (the pair's capacitance rising with swing) and
lies above the band; an amplitude regulation that holds the swing would
remove it and is not part of this release.

Stress read only in settled oscillation
---------------------------------------

The stress bench took its peaks from 60 ns on, with the bias on from the
start, so it never saw the wake-up. Read from enable (the bench now steps en
at 1 ns), the schematic at fast_cold with the landed bias gave an envelope
peak 13.7% above its settled value and vbt 28 mV over its final 0.474 V:
the varactor's gate reached 1.636 V against its channel (1.572 V settled),
the tank 1.838 V against vss and the off switch 1.691 V gate to drain (runs
of the stress bench on the schematic, fast_cold, before commit 99ec325). The
first femtoseconds of every run also carry a numerical kick of the whole
tank to 2.3 V as the ``.ic`` is released, before any enable, so the peaks
are taken from the enable edge on.

Fast charge landing high
------------------------

The replica ended the one-shot with the tail 8.5% above its final current
at tt, 17.3% at fast_cold and 1.8% at slow_cold (``bias`` bench, schematic,
commit c32ca86). The boost mirror's NMOS has its drain on the PMOS diode,
which follows vdd, so it sat 0.33 V above the reference diode's drain at
fast_cold and 0.11 V below it at slow_cold, and its drain-induced barrier
lowering sets the boost. Doubling the PMOS mirror's length to 1 um moved the
landing by under 1.5 points, so that mirror was not the cause. The output
mirror is now 158 um instead of 192 um (3.3 times its input), which lands
the tail 1.3 to 14.4% low over the five corners and fast_hot_wcs. From
14% low the tail took 58.4 ns to come within 3% at slow_hot, against the
60 ns of bias_settle, so the one-shot was shortened to 18 to 30 ns (delay
resistor 45 um instead of 60 um) and the filter resistor cut to about
600 ohm: bias_settle is then 49.7 ns at slow_hot, bias_early 8.5 ns at
slow_cold, and the envelope has no overshoot at fast_cold (stress bench,
schematic, commit 99ec325).

Off-state bias of the bank too slow at enable
---------------------------------------------

The first off-state divider (ten 20 kohm rppd, 6.6 uA at 1.32 V) floats to
vdd in power-down and had to bring the six switch nodes, about 2.4 pF in
all, down through 200 kohm at enable. Their mean was still 1.30 V 5 ns after
enable and 1.07 V over 60 to 100 ns, against the 0.92 V intended, so the off
switch's gate-to-drain peak stayed at 1.69 V in the envelope's overshoot
(stress bench, schematic, fast_cold). The segments are now about 2.5 kohm
(1 x 9 um), 53 uA at 1.32 V while enabled, and the gate-to-drain peak from
enable is 1.448 V.

Varactor oxide and tank against vss at fast_cold
------------------------------------------------

The varactor's gate sits on the tank, whose common mode is the spiral's
centre tap at vdd, and its channel on vtune. At 1.32 V, -40 C, code 0 and
vtune 0.2 V the tank swings 0.91 V peak differential, so the gate reaches
vdd + A/2 - vtune, about 1.57 V, against its channel, and every gate on the
tank (pair, buffer, varactor) sees vdd + A/2, about 1.77 V, against its
body. The 1.5 V row needs the tank's common mode at most about 1.05 V there,
or the varactor's gate apart from the tank. Three attempts were run, each a
transient of the whole circuit on the schematic core at fast_cold, code 0,
vtune 0.2 V, from enable (copies of the stress bench's deck, commit 99ec325,
outside CI).

1. Trim of the fast charge, so the envelope does not overshoot (the fix
   above): the varactor's gate from 1.636 to 1.570 V and the tank from 1.838
   to 1.772 V. Both rows stay unmet, at their settled values.
2. A lower tank common mode, the centre tap fed through 100 ohm or 200 ohm
   with 20 pF to vss: the common mode fell to 1.065 and 0.841 V, the
   varactor's gate to 1.316 and 1.124 V and the tank to 1.494 and 1.323 V,
   and slow_hot kept its swing (485 and 466 mV in code 3 at vtune 0.65 V,
   398 mV without). The resistor puts the tail current on the common mode,
   which the varactor turns into frequency like the supply (about -0.5 GHz/V):
   the tail's 315 pA/√Hz at 1 MHz would give about 31 nV/√Hz there, about
   -99 dBc/Hz at 1 MHz, and no on-chip capacitor filters 100 ohm below
   1 MHz. A lower, quiet centre-tap supply (a regulator) is a new block and
   was not built.
3. The varactor coupled to the tank through 3 pF of cap_cmim a side, its
   gate held at 1.0 V through 100 kohm of rppd: the gate peaked at 1.151 V
   against its channel, the range at tt fell from 24.6 to 22.5% of 2.44 GHz
   (code 0 at 1.0 V and code 3 at 0.2 V), the oscillation moved up by 46 to 142 MHz
   at the three points run, and the tank still reached 1.824 V against vss.
   Its gate bias needs a quiet reference that the block does not have (a
   divider from vdd brings the pushing back), and the fixed capacitance and
   the model would have to be set again, so it was not adopted in this
   release.

stress_varactor_gate and stress_varactor_body name the records of these
attempts (``doc/attempts``) in their ``out_of_reach`` in
``signoff/altank.toml`` and stay in ``signoff/pending``,
printed as unmet with their figures. The tank's 1.77 V is also above the
1.6 V safe-operating limit in the kit's PSP parameters, at the fast corners
alone.

Fast charge into the tail filter
--------------------------------

With the tail gates behind 500 kohm and 32 pF (design review R44), the fast
charge has to deliver about 19 pC in the one-shot, and the tail lands where
the replica sinks the boost current. The landing error follows the supply,
because the boost mirror's NMOS has its drain on the PMOS diode: at the end
of a 150 to 240 ns test pulse (``bias`` bench, schematic, variants of the
working tree between commits 29c0d21 and a08c715, outside CI) that drain sat
at 0.40 V at slow_cold and 0.77 V at fast_cold against the replica's 0.55
and 0.48 V, and the PMOS mirror's ratio read 2.4% low and 3.7% high. The
attempts, each run at the corners named:

1. Boost of 1.2 mA, an 8-unit mirror at the diode's length without a foot,
   a 24-unit replica, the replica switched onto vbt through a T-switch whose
   middle is held at vdiode after the pulse: the tail landed -19.6% (slow_hot)
   to +10.7% (fast_cold), and at the end of a long pulse -0.5% (slow_cold)
   and +12.9% (fast_cold).
2. A foot switch under the mirror, as under the diode and the replica: -7.6%
   and +6.4% at the end of a long pulse.
3. Cascodes in both branches of the PMOS mirror: -11.1% and +6.0%. The PMOS
   mirror was not the main cause, and at 1.08 V the cascode takes the
   headroom that the slow corners need. No NMOS cascode fits either: vdiode
   (0.565 V at slow_cold) and a PMOS source-gate voltage of about 0.6 V
   already exceed the supply.
4. The mirror and the replica at 2 um, matched to each other instead of to
   the diode: -6.2% (slow_cold) and +7.5% (fast_cold) at the end of a long
   pulse.
5. The PMOS output straight onto vbt, with no pass switch at mid-rail, and
   the replica's foot opened after the pulse: the open foot leaked enough
   to drop 78 mV across rtail at fast_hot, and turning the PMOS off at the
   pulse's end put the tail 17% above its operating point.
6. A kick holding the PMOS mirror's gate low for 6 to 10 ns: the tail passed
   40% within 13 ns at slow_cold but overshot by 114 to 291% at tt and the
   fast corners.

The cell keeps attempt 4 with a 2-unit mirror, a 60-unit replica (30 times
the mirror, about 2 mA), a buffered pulse drive and stronger enable buffers.
With the one-shot lengthened later (below), it lands the tail -6.5%
(slow_cold) to +10.6% (fast_hot_wcs) over the five corners and
fast_hot_wcs, passes 40% within 19.2 ns, and comes within 3% by 40 and
41 ns at fast_cold and fast_hot, 96 ns at tt, 87 ns at fast_hot_wcs and 234
and 248 ns at the slow corners (CI run of commit f7bfe37). Start-up at
slow_hot takes 53 ns instead of the release's 37 ns, because the envelope
follows the tail up from its low landing. At tt the tail lands 1.1% low, but the T-switch's channel
charge takes vbt 8 mV down at the pulse's end, and the bypass then settles
with the filter capacitor over the diode's transconductance, about 110 ns,
because the diode carries only iref. bias_settle, bias_landing,
bias_landing_low and bias_landing_mismatch stay in ``signoff/pending`` with
these attempts. A landing within a few percent over 1.08 to 1.32 V needs a
boost whose error does not follow the supply (an amplifier that holds the
mirror's drain at vdiode), which was not built.

Tail current noise before and after the filter
----------------------------------------------

The tail current carried 280 to 310 pA/√Hz at 1 MHz with the 600 ohm,
0.3 pF filter of the release (``tail_noise`` bench on commit b66b33e's
bias, schematic, outside CI), 64 to 71% of it from the bench's reference and
28 to 35% from the mirror, both multiplied by 48. Behind 500 kohm and 32 pF
it reads 24.4 to 29.7 pA/√Hz (commit 29c0d21): the tail's own noise (22 to
24 pA/√Hz) is now the largest part, then rtail (9.5 to 16.8 pA/√Hz).

Leakage across the tail filter resistor
---------------------------------------

In the first cut of the filtered bias the replica's switch onto vbt was one
NMOS. After the one-shot its source, the replica's diode node, fell to 15 mV,
so the switch leaked from vbt with its gate at 0 V and 0.5 V across it: the
operating point with en high had 5.7 mV across rtail at tt and the tail 3.7%
below its value with rtail bypassed (``bias`` bench, schematic, working tree
before commit 29c0d21). The switch is now a T-switch whose middle is held at
vdiode once the charge ends, which took the drop to 0.3 mV (0.2%). A dummy
switch on vbt with its gate on pulse_n, tried against the T-switch's
channel charge, put the gate current of its thin oxide onto vbt at 1.32 V
(-1.1 to -2.8 mV across rtail at the fast corners), and was taken out.

Short power-down without a full bypass
--------------------------------------

With both one-shots' delay nodes recharged by a 2 um and a 4 um PMOS while
en is low, a 5 ns power-down at slow_hot recharged the 1.35 pF delay node
but only part of the 4 pF of the bypass one-shot, so the fast charge ran but
the bypass ended early: the tail stayed about 12% low behind the 16 us pole
and the swing was at 67% of settled 220 ns after the re-enable (``toggle``
bench, schematic, commit a08c715 with the toggle bench merged). The resets
are now 6 um and 16 um PMOS, which recharge both nodes within about 1 ns:
t90 after 5, 20 and 50 ns off is then 82, 84 and 90 ns at slow_hot.

Benches after the tail filter
-----------------------------

The CI run of commit 5e1ad11 stopped three benches. The stress bench's post
script found the swing still rising at the end of its 100 ns run from
enable at slow_cold, because the tail lands about 10% low there and the
bypass brings it up with a time constant of about 110 ns; the bench now adds
a 60 ns run per point with en high from the start and a 30 mV offset on the
tank, takes every peak over both runs, and takes the settled swing from the
second. The phase-noise bench's channel deck printed "singular matrix" for
an inner node of the bank's off-state divider in the operating point at
fast_cold, the same zero pivot as in its small-signal deck; 1 Tohm from
every node to ground (rshunt) clears it and moved the thirteen frequencies
of that corner by under 1 ppm. The tune bench, started from a 30 mV offset
since the same commit, stopped with timestep too small 40 fs after the
release in mismatch sample 1 at tt; a 1 ps print step, with 4 ps kept as the
largest step, starts it with a smaller first step, and gave the same
frequencies to 1e-5 at tt.

Start-up at the slow crossing with the short one-shot
-----------------------------------------------------

With the one-shot at 26 to 42 ns, the crossing ss_bcs_hot_lv (ss devices,
bcs passives, 1.08 V, 85 C) gave the shortest pulse of the slow devices
(28.7 ns). The boost was still charging the filter when it ended, the tail
landed 23% low, and the envelope had not reached 90% of its settled swing
160 ns after enable, so the start-up bench gave no t90 there (``bias`` and
``startup`` benches at the five crossings, commit 7e79a30, outside CI). The
one-shot's delay resistor is now 100 um instead of 68 um (38 to 62 ns over
the corners): the tail lands 9.9% low at that crossing and t90 is 94 ns, and
t90 at slow_hot fell from 124 to 53 ns. The longer pulse lets the fast
corners reach the replica's equilibrium as well, so the tail lands 9 to 11%
high there and 2% high at tt.

Benches past the time-out with the configurations side by side
--------------------------------------------------------------

The CI run of commit 1517ae0 failed after 97 min: tune at slow_cold and
pnoise and model at every corner passed signoff's 30-minute time-out, so
their rows had no value and fault F2 could catch nothing. Both sign-off
configurations ran side by side at three times the cores each, about 30 runs
on 8 cores, on a machine that took about twice the CPU time of the run
before for the same work. With at most two other benches beside each, tune
at slow_cold took about 7 min, pnoise at tt 588 s and model at tt 670 s. The
Makefile now runs the configurations one after the other at one run a core;
the CI run of commit 6d2b96b passed in 111 min with the same figures.
