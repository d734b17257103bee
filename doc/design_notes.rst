Design notes
============

Each entry is a failure met while designing the channel, with its cause and the
fix that is now in the circuit or the bench.

Wide single-finger devices
--------------------------

A PMOS current source drawn as one 24 um finger carried 1.45 uA where six 4 um
fingers at the same gate voltage carried 3.0 uA. The kit's model loses current
density on very wide fingers. Every device wider than about 5 um is now split into
fingers of 4 um or less.

Unconnected bias port
---------------------

The first netlist left the bias block's ``vbp`` port floating, so the knee
follower source carried almost nothing and x sat at 0.63 V instead of 0.85 V.
The operating-point check caught it. The ``levels`` bench now prints x, the fold
node and the knee gap at every corner.

Baseline and knee from a diode stack
------------------------------------

Three stacked NMOS diodes set vref and vknee. At ss_cold each diode rose by about
70 mV, which put the amplifier baseline at 0.95 V and left the load no headroom at
1.14 V. Two separate diodes to vss now set the two levels. The gap between them is
a difference of overdrives, which grows with temperature and stays above 6 nUT.

Krummenacher tail and range switch
----------------------------------

A 0.2 um wide copy of a 2 um diode ran the tail at 4.9 nA instead of 2.5 nA, and
the series range switch leaked 24 pA at 27 C, about 1 % of the fine-range tail and
several times that at 70 C. The range now switches diode units on the reference
side, where the leakage is pA against 100 nA, and the tail is one 0.4 um finger of
the same unit.

Hold capacitor leakage
----------------------

An NMOS gate capacitor at 0.93 V leaks about 9 nA per 100 um2 through the thin
oxide, several times the Krummenacher current. The hold capacitor is an
accumulation PMOS (gate on the hold node, well at vss), which leaks about 10 pA per
100 um2. Its 2.5 pF keeps the compensation current within a few percent over a
full-scale pulse.

Bias noise through the mirrors
------------------------------

The first noise run gave 624 e, of which 612 e came from the bias. The 1:20 mirror
of the fold sink multiplied the noise of its reference, and the baseline and knee
diodes reached the input through the replica and through Cadd. The sink gate, vbp,
vref and vknee are now filtered below about 10 kHz, and the PMOS mirrors run at
2 uA/sq (gm/ID near 9). The estimate fell to 160 to 200 e over the corners.

Filter resistors that leak
--------------------------

NMOS resistors with their gates at vdd leaked oxide current into the high-impedance
divider nodes and moved vref by 19 mV. PMOS resistors with their gates at vss and
their wells at vdd were cut off by the body effect. The resistors are now PMOS with
the gate at vss and the well on the upper node.

Phase margin with Cadd in
-------------------------

With 2 uA in the cascode branch and 3 uA in the knee follower, the margin with out
below the knee was 43 deg. The folding pole and the knee follower pole were both
too close to the 90 MHz crossover. The cascode branch now runs at 4 uA, the knee
follower at 4.5 uA with smaller devices on x, and 35 fF on out puts the crossover
near 60 MHz. An earlier margin of 68 deg had relied on the cascode gate and the sink
gate moving with the signal; once those nodes were decoupled it fell to 51 deg,
and the compensation was sized again.

Injected charge from the source current
---------------------------------------

Integrating the injection source current over a 5 ns edge, sampled by gear
integration, was up to 1.5 % off, differently for each charge, which alone moved the
fine INL by 0.2 %. The benches now measure the injection capacitor by a 1 MHz AC
run and take the charge as that capacitance times the change of the voltage across
it.

Fine-range linearity
--------------------

With Cf at 5 fF the fine INL was 2.06 % at tt. The 2 ke pulse peaked inside the
tanh region of the Krummenacher pair, so its ToT fell below the line by about 2.7 %
of full scale. With Cf at 4 fF the pulse clears the region better and the INL is
1.1 to 1.4 % at the three corners. Cf at 3 fF was better still but cut the margin
of the coarse range above the knee to 52 deg.

The width of the tanh region grows with the thermal voltage, and at ss, 70 C and
1.14 V 4 fF was not enough. At the code that the search gives there and 200 pA the
fine INL read 2.12 % on 17 charges and 2.247 % on 34 (``make inl-fine``), and 2.074 %
on 34 at 1.26 V. The 2 ke point lay 95 ns below the line, 73 ns of it in the
falling edge and 22 ns in the rising edge, which comes later at low overdrive. Five
attempts with a smaller Cf were run, each on the extracted channel, and the fifth
was kept.

1. Cf of 3.3 fF gave 1.50 % on 17 charges at the worst crossing, but the coarse-range
   margin at ff_hot with out at the baseline fell to 59.6 deg, because the
   Krummenacher zero moves up to the crossover. Cc of 19 and 20 fF brought it back to
   61 deg, and the stability bench then lost its operating point at ss_cold in the
   coarse range.
2. Cf of 3.43 fF with seven units of I0 (the gain is about 8 % higher, which lowers
   every threshold in electrons by as much) met the row: ``make inl-fine`` read at
   most 1.66 % on 17 charges and 1.763 % on 34, with 61.6 deg at ff_hot. In the CI run
   the trim spread after trim read 41.7 e rms at ss_cold and 200 pA, because three of
   20 samples found 900 e above code 15.
3. Cf of 3.43 fF with eight units of I0 raised the span, but one sample still found
   900 e above code 15 at ss_cold and 200 pA (static threshold 710 e there) and the
   spread read 50.7 e rms. The higher mid-code threshold also cost the coarse INL at
   ss_cold (2.21 %), and at ss_cold the fine ToT bench gave no pulse at 200 pA and the
   start-up bench lost its operating point.
4. Cf of 3.43 fF with five units of I0 and Rref of 16 segments in place of 18, which
   scales every DAC current, I0 and step alike, by 9/8. At the worst crossing the
   fine INL read 1.76 % on 17 charges and 1.869 % on 34, and at ss_cold and 200 pA the
   trim spread read 27.8 e rms with every sample inside the span. The coarse INL at
   ss_cold and 0 pA read 2.056 % against 1.786 % at 4 fF. Small coarse pulses decay
   from their peak with a time constant of Cf over the pair's transconductance, so a
   smaller Cf shortens them: the 2 ke ToT fell from 339 to 300 ns, 28 ns more than the
   full-scale ToT did.
5. Cf of 3.6 fF (a 1.5 um plate) with Rref of 17 segments, which scales the DAC
   currents by 18/17 against a gain about 8 % higher, kept. ``make inl-fine`` read at
   most 1.774 % on 17 charges and 1.883 % on 34 (ss, 70 C, 1.26 V, 200 pA). Single
   bench runs on the extracted channel read a coarse INL of 1.942 % at ss_cold and
   0 pA, 64.5 deg of margin at ff_hot, and a trim spread of 25.9 e rms at ss_cold and
   200 pA, where one of 20 samples reads code 15 at 896 e.

The two ranges pull Cf apart: from 4 to 3.43 fF the fine INL at the worst crossing
fell by about 0.85 % for each fF and the coarse INL at ss_cold rose by about 0.45 %,
so 3.6 fF is the size that meets both.

Coarse-range linearity
----------------------

On 33 charges evenly from 2 ke to 100 ke at the code that the search finds, the
coarse INL reads 2.191 % at ss_cold and 0 pA (code 7) and 2.166 % at 200 pA (code 8)
(``make inl-coarse``). The CI bench, with 16 charges and a point at the knee, reads
1.942 %. The local slope of ToT against charge falls from 34.7 ns/ke at 10 to 30 ke
to 31.2 ns/ke at 100 ke, so the curve bows and both ends lie below the line, the 2 ke
point by 82 ns. A diagnostic run at ss_cold shows the hold node rising by 7.1 mV
during a 100 ke pulse, because the mirror diode, which carries half the tail, keeps
charging it while the pair is steered off. In weak inversion (n near 1.3) that takes
about 20 % off the compensation current by the end of the pulse, so long pulses
discharge faster.

Six attempts let the diode carry less than half the tail. They were run on the
schematic at ss_cold in the coarse range (0 and 200 pA), at ss, 70 C, 1.26 V and
200 pA in the fine range, and at ff_hot for the margin, unless they name the drawn
channel. The schematic of the channel as built reads 2.182 and 2.164 % coarse,
1.574 % fine, 3.63 and 3.72 us at 100 ke and 61.5 deg.

1. Four 0.5u/8u units a side, one sfo unit on the diode and three to vdd, and a 1:4
   mirror: 1.138 and 1.175 % coarse, 1.393 % fine and 60.6 deg, but 3.80 and
   3.88 us at 100 ke, to which the extraction adds about 0.09 us against the 4 us
   row. A first cut with the bl side as one 2 um device sat 11 mV off balance,
   because the narrow units have another threshold, and no code fired on 937 e.
2. Attempt 1 with the tail at L 9.5 um: 3.82 us at 100 ke, 1.198 % coarse, and the
   margin fell to 59.2 deg.
3. Two units a side and a 1:2 mirror: 1.554 % coarse at 200 pA and 3.79 us.
4. Three bl units against four sfo units and a 1:3 mirror, so that a pulse
   discharges at up to 4/7 of the tail: 1.096 and 1.134 % coarse, 1.404 % fine,
   3.40 and 3.47 us at 100 ke and 65.0 deg. On the drawn channel it read 1.192 and
   1.144 % coarse at ss_cold and 68.2 deg at ff_hot, but at ff_hot in the fine
   range the comparator fired at rest at the mid code. The hold capacitor, an
   accumulation PMOS with its well at vss, has 1.1 V across its oxide there and
   leaks 330 pA, close to the diode's 1/7 share, and the rest of sfo sat 23.7 mV
   below bl (7.8 mV as built).
5. Attempt 4 with the source, drain and well of the hold capacitor on vdd, where it
   works in depletion, gives 0.8 to 1.0 pF instead of 1.7 to 3.4 pF and leaks
   almost nothing. The drawn channel read 1.376 and 1.328 % coarse at ss_cold, a
   rest offset of 1.8 mV at ff_hot, a walk residual of 1.99 ns at ff_hot and a
   smaller recovery error (1.98 mV and -5.65 % fine, 10.6 mV and -5.77 % coarse at
   ss_cold). The trim bench at ss_cold and 200 pA read 161.6 e rms before trim,
   54.9 e after and 3 of 20 samples outside the span.
6. Attempt 5 with 1u/8u units, to halve the mismatch of the single unit on the
   diode: 1.397 and 1.352 % coarse and 1.726 % fine at ff_hot on the CI bench, but
   the trim bench read 167.7 e rms before trim, 48.4 e after and 2 of 20 samples
   outside the span. The channel as built reads 122.0, 25.9 and 1 on the same
   bench. The mid-code thresholds sat lower (504 e on average against 592 e),
   partly because 3/7 of the tail on the bl side at rest lets leakage move the
   rest further (6.2 against 5.1 mV at ss_cold on the levels bench). The samples
   draw other mismatch than those of the channel as built, because the fixed seeds
   map to device instances: sample by sample, the mid-code thresholds of attempt 6
   correlate by 0.08 with the channel as built and by 0.62 with attempt 5. Twenty
   samples therefore do not separate the design from the draw, and the cause of the
   larger spread is not known.

Attempts 5 and 6 meet the INL on 33 charges, but they turn the trim spread after
trim at ss_cold and 200 pA (at most 40 e rms) into a miss and raise the samples
outside the span from 1 to 3 and 2, so neither is kept. The channel keeps its first pair, and the
coarse INL on 33 charges stays open at 2.191 %.

Noise summary of the compiled models
------------------------------------

ngspice's integrated noise summary gives each device a total that does not match
the sum of its noise sources for the compiled PSP models, and integrated from 1 Hz
it returned device totals of tens of millivolts, larger than the whole output
noise. The names of the sources also repeat within a device (two ``_flicker``
sources), so a table keyed by name loses one of them. The noise bench now writes
the spectrum plot with one density for each device and integrates each one itself;
the device densities add up to the total density at every frequency, and the
bench fails if the integrated parts do not add up to the total.

Charge transfer with the Krummenacher cut
-----------------------------------------

With the Krummenacher reference cut to 0.1 nA, junction leakage at the input was
larger than the discharge and the amplifier saturated. The charge-transfer bench
switches the Krummenacher off and holds the baseline with a servo below 1 mHz. At
ff_hot the input still drifts by tens of pA, so the bench takes the drift of the
0.2 us before each step off the step that follows.

Open-loop gain
--------------

The charge-transfer bench shows 31 uV/e below 2 ke against 1/Cf of 40 uV/e at tt:
out moves about 400 times as far as the input, so a fifth of the charge stays on
the input capacitance. The fold node sets the output resistance: the 10 uA sink sits
at 0.26 V, near its saturation edge, with a gds of 4.4 uS, and the NMOS cascode adds
a gm/gds of only about 26. Three changes were tried. A regulated cascode on the fold
node raised the gain but gave the channel a second operating point with the input
device off and cut the coarse-range margin to 33 deg at ff_hot. Cascodes twice as
long (1 um, widths doubled) left the gain error at -22.9 % against -22.6 %. A
feedback capacitor of 5.5 fF lowered the error to -16.8 % but raised the fine INL
at ss_cold from 1.7 to 2.8 %. The gain shortfall costs signal but no charge,
because ToT integrates the whole charge, so it stays open with the figure of the
4 fF design.

Hysteresis at ss_cold
---------------------

With 6.5 mV of hysteresis at tt, the comparator had 5.6 mV at ss_cold, and one of
eight noisy 10 ke hits in ``function_noise`` split into two pulses there. The
hysteresis current was raised to half a unit, which gives 6.9 to 9.8 mV over the
corners. The release point then still sits more than 10 mV below the resting sfo at
the codes that the trim picks for 900 e.

Operating point behind the level filters
----------------------------------------

At ss_cold the operating-point search failed in some benches, and ngspice went on
from a state with the input at vdd and bl at 0 V, which no pulse could leave in a
few microseconds. The test fixture now gives nodesets for the input, out, sfo, bl
and the filtered vref and vknee.

Supply current against the budget
---------------------------------

The plan budgeted 14.9 uA (17.9 uW). The channel draws 19.2 uA (23.0 uW at tt, from
the ``power`` bench). The cascode branch went from 2 to 4 uA and the knee follower
from 3 to 4.5 uA for the phase margin with Cadd in, and the bias block takes 1.8 uA
instead of 1.0 uA, because each block has its own reference branch and the baseline,
knee and cascode levels have theirs. The comparator stays within its 1.5 uA, and the
DAC draws its currents from the replica's 0.5 uA. About 1 uA is left below the 24 uW
limit.

Comparator offset
-----------------

The first comparator used a 1 um2 pair with small loads in weak inversion and a
cross-coupled share. Over 20 mismatch samples its trip points spread from -17 to
+19 mV (sigma 8.5 mV), against a DAC span of about 24 mV, and one sample never
released. The pair is now 12 um2 a device. Long NMOS sinks carry two thirds of the
first-stage current, so most of the matching area sits off the signal nodes, and
small PMOS diodes, each in its own n-well on its node, carry the rest. The stage has
no positive feedback, and the hysteresis comes from a switched current alone, so no
mismatch can latch it. The offset sigma is 1.28 mV over the 20 samples.

Comparator loads and speed
--------------------------

Diode and cross-coupled loads at gm/ID 13, sized for matching, put about 60 fF on
each first-stage node, and the delay at 5 mV of overdrive was 326 ns. A
cross-coupled pair at a ratio of 0.5 doubled the delay again, because it raises the
gain only by lengthening the node time constant. With the long sinks, PMOS diodes, a
short second-stage mirror and a first inverter with a PMOS current-source pull-up,
the delay is 72, 38 and 18 ns at 5, 20 and 200 mV of overdrive, against 29, 15 and
8 ns for the first comparator. The slower edge enters the hit time and the walk,
which the model corrects.

Comparator input filter
-----------------------

With the 12 um2 pair the comparator puts 54 to 84 fF on sfo, inside the
Krummenacher loop, and the noise at the comparator input reaches up to 1 GHz,
limited only by the amplifier loop. A 300 fF capacitor on sfo itself lowered the
ENC from 177 to 160 e but cut the coarse-range margin above the knee from 60 to
48 deg, because the Krummenacher pair senses sfo. A filter inside the comparator,
150 kOhm of rhigh and 300 fF on the sfo side, kept the loop clear and gave 145 e at
ff_hot, 70 C and 200 pA. It also took 16 % off the pulse height and shortened the
short coarse-range pulses at 2 ke, which raised the coarse INL at ss_cold from 2.0 to
3.2 %. It was taken out again. Without it the ENC there is 153 e, most of the gain
over the first cut coming from the smaller Cadd and the quieter comparator.

Phase margin with the estimated loads
-------------------------------------

With 8 fF on x and 3 fF on the fold node, the least margin fell to 58.5 deg (ss_cold,
Cadd in) and 60.3 deg (ff_hot, coarse range above the knee). The two cases pull the
compensation apart. Above the knee in the coarse range the Krummenacher pair's
transconductance over Cf puts a zero near 2.5 MHz, close to the crossover, so more
Cc lowers that margin (64 fF gave 49 deg). With Cadd in, the knee follower pole at
x limits the margin, so more Cc raises it. A larger Cf moves the zero down and the
crossover up (5.5 fF with 50 fF of Cc gave 65 and 68 deg) but costs fine INL. Cadd is now 56 fF and
Cc 22 fF: the crossover with Cadd in sits lower and the x pole higher, and the least
margins are 64.1 deg at ss_cold and 65.9 deg at ff_hot.

Filter resistors of the sink gate
---------------------------------

Ten times longer resistors in the fold sink's gate filter lowered its part of the
ENC from 38 to 29 e, but the oxide leakage of the gate capacitors into 1 GOhm moved
the sink gate, and the amplifier's gain per electron fell by 6 %, so the total rose
from 177 to 190 e. The filter was left as it was; the comparator input filter
brought the ENC below 150 e instead.

Baseline after a full-scale hit
-------------------------------

The ``recovery`` bench shows the fault at every corner. A 10 ke hit 10 us after a
full-scale pulse is 4.7 to 6.6 % short in the fine range and 6.4 to 7.2 % short in
the coarse range, and sfo sits 1.7 to 3.5 mV above its rest when that hit arrives.
The mirror diode keeps charging the hold capacitor while the pair is steered off.
With an ideal hold (2 nF more on the node) the fine range peaks at 0.25 mV, but the
coarse range still peaks at 4.7 mV 0.1 us after a 100 ke pulse, so the coarse
overshoot also depends on the amplifier's own return.

Four repairs were tried in plain decks with the corner headers of the sign-off
runs. A strong-inversion mirror (0.15u/40u) cut the coarse peak from 15.8 to 12.4 mV
and left 3.4 mV after 10 us, because any linear change trades the size of the error
for its recovery time. A keeper that isolates the hold behind a PMOS diode, with a
115 pA pull-up and 0.9 pF to vdd, brought the coarse overshoot to 1.7 mV, but the
pair's drain then swings to the supply during every pulse and changes the pair's
current through drain-induced barrier lowering, which left sfo up to 8 mV low for
4 us and moved the rest level by 5 mV. A self-timed pass with a release for long
stops reached 1.8 mV and -1.7 % in the coarse range and 0.8 mV and -1.8 % in the
fine range, still outside the +-1 % row. Fixed-threshold current substitution gave
7.9 mV. Every design that isolates the hold lost its operating point at tt and
ss_cold: the gmin of ngspice's stepping pulls the held gate down, the compensation
then exceeds the tail, the amplifier saturates and the one-way element lifts the
gate back too slowly, so the continuation folds. The same state can follow a large
negative charge in silicon, so a keeper needs a defined release. The recovery rows
stay open.

Operating point of the channel
------------------------------

From zero, the first Newton step runs off at iref, and with mismatch samples at
ss_cold gmin and source stepping could both fail, after which ngspice carried on
from its transient fallback with the input at vdd (one trim sample in twenty gave
thresholds near 10^6 e). The fixture now gives nodesets for the bias lines, the
sink gate, the fold and load nodes, the hold node, x and the comparator, the levels
near vdd relative to it, and the DC iteration limit is 1000. The trim bench fails
when its log shows the transient fallback.

Operating point of the extracted channel
----------------------------------------

With the whole channel extracted, 8 of 20 trim samples at ss_cold and 200 pA still
fell back to the transient operating point. The fixture's starts hold tt values, and
the DAC reference, the bias filter chains and the comparator bias had none. Starts
for those nodes fixed the tt samples but not ss_cold. A dc sweep of temperature from
27 C down to 0 C fell back to the transient op at 23 C in one sample. The trim bench
now solves each sample's operating point at 27 C first (35, 10 and 50 C if that
fails) and starts the main run from all of its node voltages, which converged
directly in every sample tried at 0 C.

The flat extraction names a block's inner net BLOCK_NET (``xcsa_fold``), so a probe
written as ``xcsa.fold`` fails and a nodeset under the schematic name is skipped
with a warning. The fixture gives its starts under both names, and the levels bench
reads the flat names. The extraction also renumbers the devices, so the noise bench
sorts each device into its part by the nets it touches (``gamutpixel.noise.flat_groups``).

Threshold DAC in the layout
---------------------------

Drawing the DAC shortened the reference mirror units from 0.5u/5u to 0.3u/3u. The
reference current sets Iref x Rref = UT ln 2 times the mirror ratio, so each percent
of mirror mismatch moves Iref by 1.4 % (1/ln 2). Over 20 samples at tt the threshold at
the mid code spread from 751 to 1469 e (about 200 e rms), against about 125 e planned,
and the LSB in electrons varies with it (80 to 140 e between samples).

On the extracted channel the mid code sat too high. The trim search inside the
transient of the whole channel (the cosim bench) chose code 1 in both ranges with
nine units of I0, and the 64-point transfer at code 7 gave no pulse at 1.42 ke. The
threshold that a real pulse sees lies about 270 e above the static one that the trim
bench derives from the slow current ramp, because the comparator needs several mV of
overdrive to fire within the short peak of a small pulse. The ToT benches at code 7
then start their line 600 e above threshold, and INL read 2.9 % in the fine range at
tt. With three units the cosim search chose code 7 and the fine INL at tt fell to
1.82 %, but at 200 pA, ss_cold and ff_hot the rest level at code 7 then lay inside the
comparator's 8 mV hysteresis, the operating point came up with hit high, and the
function bench counted two errors (one code higher was clean). I0 is now five units:
the function bench is clean at both corners at 200 pA, the fine INL at tt is 1.42 %,
and the cosim search chose code 6 (coarse) and 7 (fine). The trim bench still judges
the span on static thresholds, so its count of samples outside the span does not see
the 270 e.

Knee level beside the out lane
------------------------------

In the first channel drawing the vknee lane ran on Metal4 beside the out lane for
about 60 um, 0.4 um apart, and took 6.3 fF from out. vknee sits behind a GOhm
filter, so it followed out and pulled part of Cadd into the feedback of small
charges: the effective Cf of the drawn channel measured 7.76 fF against 6.02 fF for
the blocks alone (the model bench's charge run on the flat extraction). The knee
level now runs on Metal5 with its track 1.3 um from the out track, and the coupling
is 1.26 fF. The fine INL at tt went from 1.82 to 1.14 % with it (three units of I0).

Channel floorplan
-----------------

The seven blocks take 3,272 um2 against the 2,500 um2 of the pixel: the Krummenacher
885 um2 (400 planned), the bias 765 um2 (300), the DAC 700 um2 (250). The top cell
stacks them in five rows, 50.00 x 100.45 um, so the pitch rows stay open. The DAC
sits on top, mirrored so that its ports face the left edge, where vref, ib_tdac and
range run up in lanes of their own. Narrow via pads in those lanes first failed the
minimum area of Metal3 and Metal4 (0.144 um2) and are now 0.29 x 0.52 um.

Planted Krummenacher fault
--------------------------

Once the Krummenacher and the channel are simulated from their extraction, a patch
to ``krum.spice`` reaches no bench of the models configuration. The swapped pair is
now caught where a schematic slip meets the drawing: lvs of the Krummenacher in the
layout configuration.

Charge bench with a floating Krummenacher tail
----------------------------------------------

The charge bench switched the Krummenacher off by sinking its bias into 1 GOhm while
sfo stayed on one gate of the pair. The floating tail then drew charge back from
``in``, half of a 1 ke step within 1.5 us at ff_hot in the model's charge run, and
at ss_cold the bench's operating point sat on the rail. Both gates of the pair now
sit on bl, and the bench takes the fixture's starts. The charge gain stays about
-24 % at every corner, so the row is still open.

Model against the drawn channel
-------------------------------

Once the channel was simulated as one flat extraction, the model read 3.9 % short of
the transistors at tt. Two errors pulled in opposite directions. The gain from the
blocks alone was 25 % too high, because the top-level wires (mostly out beside the
knee lane) add feedback capacitance that no block run sees, and the Krummenacher
current taken from a one-way ramp mixed the pair's gate coupling and tail lag into
the static curve (a 27 mV offset that measures -0.7 mV on a down-and-up ramp). The
model now takes its feedback curve from the flat extraction with the Krummenacher
opened in a copy of the netlist, and carries the tail as a state (``doc/model.rst``).

Trim starts at the corners
--------------------------

With Cf at 3.43 fF and seven units of I0 (the second attempt under Fine-range
linearity), three of the 240 runs of ``make mismatch``
gave no figure. At ff_hot (sample 9, 0 pA) the operating point converged from none of
the starts at 27, 35, 10 and 50 C. A walk to 70 C in steps of at most 10 C, each step
starting from the last, converges from 50 C, so the bench now walks where the direct
hop fails. At ss_cold (sample 14, 200 pA) no start converges at exactly 0 C, not even
one solved at 0.1 C, while 0.1 C itself converges, and the transient fallback lands
in a state with the bias off. Such a sample now runs at 0.1 C and prints
``run_temp_c``. At tt (sample 20, 200 pA) the transient stalled on a DAC resistor node
when gear took long steps through the ramp, and the bench now runs it once more with
steps of at most 20 ns.

