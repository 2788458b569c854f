=====================
DENRO design notes
=====================

1. Failures met while building
==============================

Each entry gives what failed, its cause and its fix. All runs are schematic
runs through ``signoff sim`` unless an entry says otherwise.

1.1 Bias blocks
---------------

**Mirror mismatch read six times too high.** A kit device with ``m=N`` alone
draws its mismatch once at the spread of a single unit, because the kit's
mismatch expression divides by ``sqrt(mult)`` and ``m`` does not set
``mult``. I_PTAT read 6.3% (1 sigma) before the fix. Every ``m=N`` on a kit
device now carries ``mult=N`` beside it (bandgap, ctat_bias, current_summer
and comparator).

**Bandgap amplifier with 5.5 degrees of margin.** The amplifier's bias was
first taken from VBP, its own output, so the output-stage sink tracked VBP
and added a conductance near minus gm2 that undid the pole splitting. The
bias now comes from a 2.2 MOhm res_high_po reference, which gives about
60 degrees.

**Input pair enlarged for offset cost 13 degrees.** The larger pair added
capacitance at the first-stage output. A 41 kOhm nulling resistor in series
with the Miller capacitor now places the zero near the output pole.

**CTAT OTA offset of 10 mV.** Resistor degeneration between two tails
multiplies the load's mismatch by about six. The load and tail devices were
enlarged, which lowered the mirror pole, so 9 pF of MIM now goes from VBPC to
VDDA. The offset is still 2 to 3.5 mV (1 sigma), which moves the drift by
about 0.05%.

**CTAT loop slewed for 16 us after the supply ramp at ss_cold.** The OTA alone
pulls the several pF on VBPC down too slowly. A slew-boost device pulls VBPC
down while node X is low and turns off once X passes about 0.35 V.

**Leakage held VA near 0.6 V at -40 C with EN low.** This delayed the start-up
at the next enable. VA is now grounded while EN is low.

**Comparison written as ``>`` in ngspice.** In a ``let`` it is output
redirection, so a settling time was silently wrong. The benches use ``gt``.

1.2 Summer
----------

**Cascode bias kicked by every phase change.** Each time a cascode gate
switches from VDDA to VCAS its charge lands on VCAS, which was held only by a
1 uA diode. VCAS rose from 0.38 V to 0.95 V, the next cascode turned on over
more than 10 ns, and the half period grew by 3% in a way that moves with
temperature. VCAS now has 2 pF of MIM to VDDA and a 2 uA diode.

**Whole circuit at 6.7 CPU seconds per simulated microsecond.** The 126
separate DAC unit devices cost about 40% of the transient time. Each binary
segment is now one kit device with ``m`` and ``mult`` equal to its unit count.
The kit scales the mismatch draw by ``1/sqrt(mult)``, so each segment spreads
as its units summed, and the rate fell to about 4 seconds per microsecond.

**Frequency drift of +1.9% and -3.0% at tt.** The first weights put 57% of the
current in the PTAT part, so I_SUM/VTH rose with temperature by about
300 ppm/K. The CTAT pass device went from 77 to 66 units and the bandgap
mirrors from 37 to 39 units, which moves the PTAT share to 52% and the
mid-code frequency up by about 4%. The drift at tt fell to 1.1%, where the
curvature of VEB and of res_high_po now leaves both ends about 1% low.

1.3 Relaxation core
-------------------

**First comparator stage too slow.** A single-ended first stage with a mirror
load took 7.3 ns, because its output had to slew 0.6 V with 4 uA into
35 fF. Diode loads on both sides and a two-times mirror output stage leave
only one node to slew, and the delay is 3.45 ns.

**Comparator output pulse too short to measure.** The pulse ends as soon as
the sequence resets the capacitor, so it never reaches a full swing. The
delay is measured at the inverted comparator output or at the latch.

**Bench bias left on at EN low.** A bench VBP diode whose sink stays on keeps
the comparator bias running at EN low (1.8 uA). A bench that stands in for
the bandgap must pull VBP to VDDA with EN low, as the bandgap does.

1.4 Simulation
--------------

**Time step and tolerance set the frequency.** With the default reltol of
1e-3 the frequency at tt read 0.15% to 0.7% high against reltol 1e-4, and with
a 2 ns step limit it read 1.8% high against 0.5 ns. The configuration sets
reltol to 1e-4 for every run, and the frequency benches limit the step to
1 ns, which agrees with 0.5 ns within 0.03%.

**DC sweeps of the bias blocks fail Newton at every point.** With bandgap and
ctat_bias in one circuit each DC point needs gmin stepping, although each
block alone converges directly. Skipping gmin stepping (``gminsteps=0``) made
source stepping land on a wrong solution at one code (a step of -2765%), so
that is never used. The 64-code sweep of the ``dac`` bench first took 75 s,
because relax_core, hung on VBP as a load, also had its ramps on the held
summer outputs. Its latch has no resolved DC state there, and at ff_hot its
reset switch sank 354 uA from the held node, so the sweep read nonsense. The
core's ramps are now held at 0 V apart from the summer outputs.

**Every DC point solved from scratch under sign-off.** Sign-off runs ngspice
with ``ngbehavior=hsa``, and in that mode a DC sweep finds each point through
the full operating-point sequence instead of from the point before. The
``dac`` bench took 38 CPU s at tt inside ``signoff sim`` and 1.2 s outside it
with the same deck, and a ``signoff run`` runs it 23 times.
A transient staircase of the code was tried and read the currents 1e-4 off
the DC solution even with reltol 1e-6, because the bias loops recover slowly
from each code change. The sweep stays a DC sweep, with a nodeset on the
bias loop nodes and two plain gmin steps (``gminsteps=2``). It takes 4 s at
tt and in the tt mismatch samples, 26 s at ss_cold and 1.5 s at ff_hot. Its
steps match the earlier sweep's exactly at tt and ff_hot and within 0.002
points at ss_cold.

**The sparse solver.** ngspice's KLU solver gave the osc bench's figures to
the sixth digit in 19% less CPU time than the default sparse solver, and
every configuration now selects it.

**A 128 MHz pulse source made the trim run several times slower.** Its edges put
four breakpoints into every 7.8 ns of the whole-circuit transient, and the
run took 24 CPU minutes at tt and once hit the sign-off tool's 30-minute
limit. The ``trim`` bench now uses a wrapper whose 128 MHz reference is
generated in Verilog time inside the logic model, and took 238 CPU seconds at
tt (``signoff sim signoff/denro.toml trim --corner tt``, 2026-12-24). The
reference reaches only the logic. The pin-fed wrapper is still built; in one
earlier run at tt, not repeated since, it gave the same code and a frequency
0.005% apart.

**Unnamed d_cosim library.** ngspice's vlnggen names its library after a
``.v`` source and leaves a bare ``.so`` for SystemVerilog sources. Each
library is built in a folder of its own and renamed.

**Library path lowered.** ngspice lowers the case of an unquoted
``simulation=`` path and then fails to load it, so the path is quoted. Loading
was tried from a copy of the project under a path with capitals.

**A trim search that did not repeat.** In two clean-clone CI runs (commits
754d6f1 and 37dc91a) the ``trim`` bench found code 31 (4.073 MHz) at tt and
failed trim_frequency, where every other run of the same deck and the same
library, bit for bit, found code 29 (3.992 MHz), and a second run in the
first of those clones gave 29 again. The library of the wrapper with its
own reference is built by Verilator with ``--timing``. ngspice's Verilator shim creates its
simulation context in a smart pointer that is freed when set-up returns,
and its timed step reads that context's time precision and sets its time
at every call, so the logic runs on freed memory and its result can follow
whatever reuses that memory. The wrapper was run in Icarus through d_cosim
(``ivlng``) instead. One run at tt gave code 29 with the same search time
and frequency to the last digit in 5.3 CPU minutes, and a second, from the
same source, stopped 1 us after the search with a time-reversal error of
the Icarus shim. The Verilator library was kept and is now built from a
copy of ngspice's shim, made at build time in a temporary folder outside
the project, whose context is created with ``new`` and lives as long as the
model. vlnggen takes the shim from its working folder first, and the build
fails if the copy does not take the change. The clean-clone CI run of
commit 95aff95, the first with that build, found code 29 (3.9922 MHz) at tt
again, and 55 and 6 at ss_cold and ff_hot as before. One run cannot show
that the miss is gone for good; the cause that was found is removed.

**A missing d_cosim library runs on.** ngspice prints only that the library
failed to load and continues with the logic outputs at 0. The ``trim`` bench
measures the time at which ``counting`` rises, which then fails and voids
the run.

**The CI run took twice the CPU time on a slower host.** The clean-clone CI
run of commit 1c03be9 took 152.1 CPU minutes and 27.0 minutes of wall time,
where that of commit 104c6ea took 72.0 and 14.5 with the same circuits; the
benches differ only in the model bench's mismatch switch and the trim
bench's logic library. The osc deck at tt, unchanged since it was timed at
30.3 CPU seconds, took 58.9 and 63.0 CPU seconds in two runs of ngspice
alone on this host, so the host, not the work, changed. In that run, read as
the wall time of each run folder with eight jobs on eight cores, the model
bench took 211 to 279 seconds a corner against 104 to 135 CPU seconds
before, and the trim bench 770 seconds at tt against 333. The run
spends its time in whole-circuit transients: with ``rusage`` the first 2.5 us
of the osc deck took 4553 accepted and 934 rejected time points, 0.55 ns
apart on average against the 1 ns step limit, with 3.8 Newton iterations a
point, and 70% of the time in loading the kit's transistor models. A step
limit of 2 ns saved 15% of the osc deck's CPU time and moved f by 0.018%, and
4 ns saved 22% and moved it by 0.012%; the steps are set mostly by the
truncation error under ``trtol=2``, which the extracted comparator's delay
needs. Gear integration in place of the trapezoidal rule saved 12% and
moved f by 0.022%. None of these changes would bring the run under 90 CPU
minutes on this host, and none was kept. The CPU time also moves with the
load: the next clean-clone runs, of commits 9a8aa53 and 228015c, took 180.1
and 181.4 CPU minutes and 30.7 and 31.4 minutes for the same work, and eight copies of the osc deck run together
took 59 to 84 CPU seconds each against 57 to 63 alone.

1.5 Corners, crossings and the drawn core
-----------------------------------------

**The CTAT slew boost oscillated at ss and 125 C.** Node X settles at 0.49 V
there, at the threshold of the pull-down XS2, which could not hold SU against
its pull-up at 1.98 V. XS3 then pulled VBPC down, the OTA pulled it back, and
the pair ran as a relaxation oscillator near 600 ns, which scattered the
periods by 0.57% (2.3% in some mismatch samples) and raised I_CTAT by 2%.
XS2 is now four times wider and holds SU under 20 mV.

**The summer's units left saturation at ss, -40 C and 1.62 V.** Their drain
headroom is the VSG of the diode XBD less that of the output cascode, and the
cascode's body on VDDA raised its threshold, which left 0.16 V. The units then
followed the supply. A first fix used low-threshold PMOS for the diode and
the cascodes, which the specification's device list does not include. The
cascodes now sit in wells of their own, tied to their sources, and the units
keep 0.23 V.

**Met4 over the MIM units counted as ramp wiring.** Magic extracts met4 over
the bottom plate as wiring on top of the MIM device, and a full met4 plate on
each unit added 85 fF to each ramp. The top plate is now reached by a 3 um
centre strap, and the ramps carry about 52 fF of wiring each.

**The extracted comparator's delay scattered with the time step.** With
ngspice's default truncation tolerance (trtol=7) the drawn core's delay jumped
by 1.5 ns from cycle to cycle and read 0.7 ns short, which the schematic never
showed. Every configuration sets trtol=2, which costs about 20% more time
points and gives the same frequency as trtol=1 within 0.01%.

**The drawn core is slower than its schematic.** The comparator-and-latch
delay is 5.6 to 9.7 ns on the extracted core against 3.6 to 5.2 ns on the
schematic, mostly from wiring on the comparators' inner nodes, and it grows
at 1.62 V. This left 0.68% of supply spread at ss_cold, which section 1.7
takes down to 0.25%.

**Sample runs fill the machine.** ``signoff sim --samples N`` runs the samples
in parallel on every core unless ``-j`` is given, so the recorded mismatch
targets pass ``-j 4``.

1.6 Open points
---------------

**VBG is 0.99 V, not 1.2 V.** The VTH divider draws its current from the
output branch, and it is kept at 1.2 MOhm so that VTH settles with a time
constant under 1 us. VTH is 0.804 V at 25 C and moves by 0.42% from -40 C
to 125 C at tt (``make sweep-isum``, schematic, 2026-12-24).

**Start-up after a supply ramp takes 10.7 to 12.4 us** against an aim of
10 us (limit 15 us), on the schematic in the ``signoff run`` of the
clean-clone .ci/run of commit 104c6ea. At ss_cold the bandgap amplifier has no headroom until
VDDA passes about 1.6 V, near the end of the ramp.

**Drift is 0.995% to 1.13% with the extracted core** (the ``signoff run``
of the clean-clone .ci/run of commit 104c6ea), inside the 2% limit but
above the 1% stretch goal at ss_cold and ff_hot. Both ends of the
temperature range lie about 1% low, which is the curvature of VEB and of
res_high_po left once the slope is nulled. The curvature cell of section
1.9 closes this point.

1.7 Supply sensitivity of the drawn core
----------------------------------------

**The drawn core's frequency moved by 0.68% between 1.62 V and 1.98 V.** The
``drift`` bench at ss_cold gave a supply spread of 0.68% with the extracted
core against 0.10% with its schematic. The ``core`` bench at 10 uA (extracted,
ss, -40 C) placed the loss in the logic, not in the comparator. From a ramp
crossing VTH to C1N took 6.24 ns at 1.62 V and 6.12 ns at 1.98 V, while C1N
to the phase change took 2.3 ns to 2.8 ns at 1.62 V and 1.5 ns to 1.8 ns at
1.98 V. Every logic net carries 11 fF to 22 fF of wiring, several times its
gate load, and each gate is about 1.5 times slower at 1.62 V there. The
inverter and gating NAND between each comparator and the phase latch were
removed, so the latch halves (a NAND2 and a NAND3) now take C1N and C2N
directly, and HN alone forces the hold state. The pull-ups that set Q1 and Q2
and raise PH1 and PH2 were widened, as were the pull-downs of the switch and
phase gates, the latch inverters and XM9, and XGR was placed beside the
latch. The pull-ups that only close a reset or act in the hold went down to
0.84 um, which takes load off Q1, Q2, PH1 and PH2. The core has six fewer
devices. The delay from the C1 crossing to the mean of the PH2 rise and
the PH1 fall, where the current moves over, now differs by 0.49 ns between
the two supplies at ss and -40 C (extracted), against 0.97 ns before. The
``drift`` bench with the extracted core now gives a supply spread of 0.25% at
ss_cold, 0.09% at tt and 0.14% at ff_hot, so ss_cold is still above the
0.2% aim. The drift stays within 1.13%, and the trim codes moved by at most
one (56, 30 and 6, and 5 and 58 at the crossings ss_cold_low_rc and
ff_hot_high_rc).

**Faster logic moves ff_hot the other way.** At ff_hot the spread is worst at
125 C, where the whole circuit runs 0.1% to 0.2% faster at 1.62 V than at
1.98 V although the core alone runs slower there (period times ramp slope
0.13% longer at 1.62 V, ``core`` bench, extracted). Any gain in the core's
own delay therefore raises the ff_hot figure. Widening PMOS pull-ups acts
mostly at ss and -40 C, where the PMOS overdrive is smallest, and cut the
core's term by 0.036% there against 0.011% at ff_hot. Two other fixes were
measured on the extracted netlist and not kept. Low-threshold NMOS throughout
the logic cut the term by 0.036% at ss_cold but by 0.047% at ff_hot, and a
stronger output PMOS (XM10, 1.68 um) cut it by 0.074% and 0.15%.

**The bias chain leans the other way.** With the core left out, I_SUM/VTH at
code 32 is 0.19% to 0.28% higher at 1.62 V than at 1.98 V at every corner
and temperature (``sweep_supply``, schematic, tt, ss_cold and ff_hot). The
drawn core's delay pulls the frequency down at 1.62 V by about 0.53% at ss
and -40 C and by about 0.05% at ff and 125 C, so the two terms cancel in
part and leave 0.25% and 0.14% (``drift`` bench, extracted). A faster core
alone therefore moves ff_hot towards the bias term, and a flatter bias
chain alone moves ss_cold towards the core's term.

**Wider switches on the summer's cascode gates changed nothing.** The pass
gate and the pull-up that move each output cascode's gate were made three
to four times wider, to take their overdrive out of the delay at ss and
-40 C. The supply spread went from 0.251% to 0.248% at ss_cold and from
0.143% to 0.147% at ff_hot, and the drift at ss_cold rose from 1.13% to
1.22% (``drift`` bench, extracted). The change was not kept.

1.8 Model, trim logic and flow
------------------------------

**The three-term delay fit followed noise.** The model's delay was first
t_d + t_s·sqrt(I_REF/I), fitted with K through the relax_core runs at three
currents. At ss_cold the square-root term came out negative, with C_eff/C
of 1.11 and a delay of 1.4 ns. A straight line of the half period against
1/I leaves at most 0.069% of residual and gives C_eff/C of 1.07 to 1.10 and
delays of 3.9 to 7.5 ns, close to the core bench's, so the model carries a
constant delay with its own temperature and supply terms.

**The model's supply term is a straight line.** At tt the drawn core's
delay rises by 0.26 ns at 1.62 V and hardly moves at 1.98 V, so the model
gives 0.18% of supply spread at tt against 0.09% from the ``drift`` bench.
The model is judged against the transistors only at each corner's own
temperature and supply.

**A slower circuit voided the model bench instead of failing it.** The
bench sized its whole-circuit records from the model's period with 5% of
room. A circuit 6% slower than the model (the planted cascode fault) then
left two whole cycles where three are read, and the run gave no figure. The
records now have 15% of room, so such a miss is measured.

**The model stopped for good on an unknown code.** A stored code that is not
yet read at power-up leaves TRIM unknown for a while. The model ended its
clock process there and ran again only after EN toggled. It now holds its
clock while TRIM is unknown.

**Parts outside the trim range read as trimmed.** A part with R·C twice its
nominal, or a dead oscillator whose output glitches, ended the search with
done and code 63 or 0 and no timeout. The logic now raises out_of_range when
the kept count lies more than 10 counts (1%) from 1024.

**A held start began a search at the release of reset.** The start
synchroniser reset to 0, so a start line still high after a reset looked
like a rising edge. It now resets to 1.

**Ripple adders at 128 MHz.** The platform maps adders onto chains of half
and full adder cells. The count comparison and the counter then missed
setup at the slow corner by 0.49 ns after synthesis. With the platform's
adder map left empty, ABC builds them and the slack after synthesis is
+0.56 ns.

**A 3 ns bound on the TRIM outputs.** The first constraint held every path
to TRIM to 3 ns, and the path from done to TRIM met it with 0.04 ns to
spare. TRIM drives the DAC's own inverters and is sampled by no register, so
its bound is one reference period.

**The drift bench's code-0 record was fixed at 2.2 us.** A part whose
code-0 frequency fell under about 1.8 MHz voided the run. Code 63 now runs
first, and the code-0 record is 9.5 periods of code 63 and at least 2.2 us,
which serves every part that can be trimmed to 4 MHz at code 63. The figures
at ss_cold are unchanged (``signoff sim signoff/denro.toml drift --corner
ss_cold``, extracted core, drift 1.128%).

**Poly resistors are noisy in ngspice.** The kit models res_high_po as
plain resistors, and a 27.6 kOhm unit gave exactly 4kTR of noise at every
corner (``make jitter``, figure ``r_noise_ratio``), so the resistors of the
bias chain are in the jitter estimate.

**The model missed by 0.7% in one seeded sample at ss_cold.** The model
bench was run on three seeded mismatch samples at ss_cold and at ff_hot
(``make model-mismatch``, extracted core), where the model is fitted to each
sample's own blocks and compared with the same sample's whole circuit. The
disagreement was 0.34%, 0.70% and 0.37% at ss_cold and 0.20%, 0.40% and
0.18% at ff_hot, against 0.10% in the nominal runs. In the 0.70% sample the
model lay 0.57% to 0.68% above the transistors at all three codes. The
cause was the bench, not the model: the core's fit runs charge the ramps
from a bench copy of the summer's output stage and read the current on a
second copy, and in a seeded run each copy drew its own mismatch, so the
fitted K was off by their difference. The kit's mismatch terms take
MC_MM_SWITCH from the nearest enclosing subcircuit, and a test deck showed
that a subcircuit with ``params: MC_MM_SWITCH=0`` keeps its devices at
their nominal currents in every seed. The bench's source subcircuit now
holds the switch off, while the macro's blocks keep their draws. The same
target, rerun on the circuits and benches of commit 836a362, gave 0.066%,
0.219% and 0.059% at ss_cold and 0.114%, 0.110% and 0.067% at ff_hot, every sample
within 0.5%, and trim_yield stayed at 99.5% or more. The nominal runs do not
change, since the switch is off there anyway.

**The whole circuit's code-63 record is not settled at ss_cold.** The
records of that ``make model-mismatch`` run were read cycle by cycle. At
codes 0 and 32 the last cycle lies within 0.03% of the figure, which is the
mean over every whole cycle after 0.3 us. At code 63 the frequency still
rises by 0.01% to 0.04% a cycle at the end of the record, and the last cycle
lies 0.09% to 0.13% above the figure at ss_cold and about 0.03% above it at
ff_hot, in the nominal run and in each sample. The whole circuit therefore
reads low at code 63, and the model's disagreement there is too large by
up to about 0.13% where the model lies above, as in the 0.219% sample, and
too small where it lies below. Every code's disagreement stays within 0.5%
with that much added. The fit's own core records were not read in this
way. Section 1.9 gives the fix, figures from two cycles after 1.5 us.

**The model shipped with defaults 1.6% slow.** The parameter defaults of
model/denro_osc.sv, which chip simulations take, were last written from the
model bench at tt on commit 73212be. The drawn bias of commit 63c3133, with
its pass device of 66 units, raised f at code 32 from 4.108 MHz to
4.172 MHz, and the defaults were not fitted again. The model as shipped
then ran 1.52% to 1.58% slow at codes 0, 32 and 63 at tt (``signoff sim``
of the model bench on commit 4e17aed). No check read the defaults, because
the model bench passes its own fit to every instance, the model's
testbench sets parameters of its own, and the logic bench judges the search
against the model itself. The model bench now also runs three instances
with no overrides, which the project row ``model_defaults`` holds within
0.5% at tt, and the defaults are that run's tt fit rounded to six digits,
which gives 0.009% (commit 638d95f). Against the 15 points of the
``drift`` bench at code 28 at tt, from -40 C to 125 C and 1.62 V to 1.98 V,
the defaults lie -0.044% to +0.129% from the transistors (a one-off
comparison in Icarus, not kept, on commit 638d95f).

1.9 Curvature correction
------------------------

The cell curvature sinks two hinge currents from VTH. I_HOT is the excess of
ten PTAT units over fourteen CTAT units, zero below about 62.5 C, and I_COLD
is the excess of eight CTAT units over eight PTAT units, zero above about
10.8 C. Each excess is taken by a diode and mirrored into VTH at one tenth
(hot) and two elevenths (cold). The ratio of a PTAT unit's current to a CTAT
unit's current runs from 0.737 at -40 C to 2.05 at 125 C and moves by under
0.5% between the three corners, so the knees stay within 0.8 K of each other
there. Into the 0.34 MOhm of VTH the currents take VTH down by 0.91% to
0.92% at -40 C and 0.93% to 0.95% at 125 C (``curvature`` bench, the three
corners, schematic, in the clean-clone run of commit 724462a). The drift
in that run is 0.12% at tt, 0.29% at ss_cold and 0.25% at ff_hot, against
0.995%, 1.13% and 1.09% without the cell (``drift`` bench, extracted core).

**Longer mirror devices did not copy the unit.** The first cell used
2 um by 16 um devices, the unit's W/L at four times its area, for matching.
In the kit's models such a device on VBP carries 0.55 of a 1 um by 8 um unit's
current, and on VBPC 0.61 of it at -40 C and 0.50 at 110 C, so the ratio of
the two currents, which sets the knee, took its own temperature slope. The
hot knee fell at 30 C. Every PMOS on VBP and VBPC is now the 1 um by 8 um
unit of the bias chain, repeated with ``m`` and ``mult``, and the matching
comes from the unit count: one unit spread by 3.6% (1 sigma) against a
reference in a 30-sample run of the kit's mismatch models.

**A 32 um NMOS has no model.** The binned nfet_01v8 models stop at a length
of 20 um, and a 4 um by 32 um mirror device stopped the run. The mirror
devices are 2.5 um by 20 um, four in parallel (about 0.5% each).

**The dac bench's nodeset gave false points in a temperature sweep.** With
the nodeset of the loop nodes at their tt values and two gmin steps, the
sweep at ff found points with VTH near 0.95 V and hinge currents of 65 nA
below 0 C, and at tt it gave 22.3 nA at 125 C where a sweep without the
nodeset gives 20.6 nA. Two gmin steps without the nodeset were right at
the three corners but let the -40 C point at ss with low passives and
1.62 V fall onto the zero-current state. The curvature bench therefore has
neither and runs its sweep as a chain of operating points with the default
stepping, about 43 CPU s a corner.

**The trapezoidal rule left 2 nA in the hinge ammeters.** After enable the
transient settled with -1.75 nA and -1.13 nA through the 0 V sources in the
hinge outputs, where the operating point gives 1 pA and the output devices'
own currents were 0.1 pA. The error stood for 20 us without decaying, which
points at the trapezoidal rule's companion currents of the capacitances on
those nodes, which carry a start-up error that the rule does not damp. The
bench's transient runs with Gear integration, which reads 2 pA.

**The first hinge units spread by more than 1.5%.** The first cell compared
five PTAT with seven CTAT units (hot) and five CTAT with five PTAT units
(cold), about 1.6% of current mismatch for each side with the NMOS mirror.
``make curvature-mismatch`` on it (10 seeded samples, ss_cold) spread the
knees over 54.8 C to 68.3 C and 4.8 C to 18.2 C (3.5 K and 4.2 K, 1 sigma)
and the hinge currents by 7% and 10%, although the drift of ``make
drift-mismatch`` stayed within 0.60%. The unit counts were doubled on the
hot side (10 and 14) and raised to 8 and 8 on the cold side, with the NMOS
mirrors unchanged, for about 1.1% (10 PTAT units) and 1.3% (14 CTAT units
and the NMOS mirror) in the hot hinge, and 1.3% (8 CTAT units) and 1.4%
(8 PTAT units and the NMOS mirror) in the cold one. The output mirrors went to one tenth and
two elevenths, which keeps the end currents near 20 nA. The same target on
the larger units (10 samples at each extreme corner) still spreads the
knees by 3.0 K and 3.9 K at ss_cold and 2.9 K and 3.9 K at ff_hot, and the
hinge currents by 7% to 10%, so the spread now comes mostly from the bias
lines themselves: the bandgap amplifier's offset of 0.84 mV (1 sigma,
``make ptat-mismatch``) moves I_PTAT by about 1.6% against I_CTAT, which
no size in the cell can remove. The drift under mismatch carries it (``make
drift-mismatch``).

**A mismatch sample fell onto the zero-current state at -40 C.** In the same
target at ff_hot, the operating point of one sample at -40 C failed gmin and
source stepping and the transient fallback landed on the zero-current state,
which the post rejected (VTH below 0.5 V). Two plain gmin steps, twenty
gmin steps and a chain from -35 C gave the same state, and only the dac
bench's nodeset found the running point. The bench now reads such a point
at the end of a 25 us transient from EN low at that temperature, and prints
the count of such points (``transient_points``).

**The first cold hinge left ss_cold at -0.42%.** In the first cell, with the
cold output at a
quarter of the excess, the ss_cold part ran 0.42% low at -40 C and 1.62 V
while the ff_hot part ran 0.12% high at -40 C. Two sevenths balances the two
corners (-0.31% and +0.23%).

**The hinges overshoot while the bandgap starts.** While VBP is pulled down
by the bandgap's start-up and VBPC is still near VDDA, the hot hinge sees
the PTAT current alone and sinks up to 280 nA to 310 nA from VTH, and after
VTH is within 1% the hot hinge of the first cell still swung to 7 nA at tt
and 41 nA at ff_hot while ctat_bias settled. Both hinges are within 0.5 nA
of their final currents 3.9 us to 5.6 us after enable (``curvature`` bench,
clean-clone run of commit 724462a), inside the
bandgap's own settling, and the frequency start-up rows keep their margin
at ss_cold (0.0132% and 0.0135% against 0.0111% and 0.0115%, ``startup``
bench, extracted core). The bandgap's own settling after a supply ramp at
ss_cold grew from 12.42 us to 13.50 us against its 15 us limit (``bg_start``
bench, which changed only by the cell, in the clean-clone run of commit
724462a), most likely from the same overshoot, which no run has separated.
No clamp was added.

**The model's probe readings carried the ramp ripple.** With the curvature
cell in the fit runs, the core runs gave the same frequencies while the
probe currents read by the model bench moved by up to 0.1%, and the model's
error moved with them. The bench read the probe current and VTH at the last
time point, which carries the ripple of the ramps. Both are now averaged
over the record, and the residual of the straight-line fit of the half
period against 1/I fell from 0.07% to 0.01% at tt.

**The model's supply curve was too curved.** The first supply term with
curvature put the model at -0.095% and -0.135% at 25 C, 1.62 V and 1.98 V,
against -0.027% and -0.053% from the whole circuit at tt. The delay's
supply runs were read against the straight-line fit, whose residual at the
mid current is about 1% of the delay, and over steps of 0.18 V that
residual read as curvature. Each run is now read against the same cycles of
the mid-current run at the corner's own supply.

**A quadratic VTH handed its cubic part to the hinges.** Fitted on the
temperature grid without the curvature cell, VTH with a quadratic and two
hinges gave hinge slopes of 9 to 16 ppm/K where the circuit has none. The
bandgap's own VTH carries a cubic part of about 0.015% over the range, so
the model's VTH is a cubic times the two hinges (0.8 to 1.8 ppm/K of slope
without the cell, and 139 to 173 ppm/K with it, at the three corners).

**Single grid points of the model bench fell off the curve.** With the
curvature cell, the summer deck's temperature grid at ss_cold fell back to a
transient operating point at 45 C, where both gmin and source stepping
failed. Without the nodeset the same grid had no such point at ss_cold,
but at ff_hot it took 185 CPU s instead of 6 s and its 115 C point fell
back to a transient operating point 0.065% off the curve, while its seeded DAC runs, solved from
scratch, read a unit spread of 10.6% and 23.6% instead of 1.8% to 2.7%, so
that trim_yield fell to 93.5% at ff_hot. The bench keeps the nodeset and
now fits the grid with a check: a grid point more than 0.02% off the fitted
cubic fails the bench, after it has been solved twice more on its own
without the nodeset. In the clean-clone runs of commits 5c61bcc and
724462a no point needed that, and the fits left at most 0.005%. In ``make
model-mismatch`` (commit cbf3b9c) one ss_cold sample had its 65 C point
7.2% off the curve, and the point solved alone brought the fit to 0.005%.

**The whole circuit's code-63 record is settled.** The model bench's
whole-circuit figures now come from two cycles after 1.5 us, where the
bias has stopped ringing. At ss_cold the last cycle of the code-63 record
lay 0.109% above the figure before and lies 0.008% below it now (clean-clone
run of commit 724462a)
(``settle_code63_pct``), at 8 to 12 more CPU seconds a corner.

**Supply current with EN low.** The macro draws 5.45 uA with EN low at
ff_hot, against 7 nA at tt and 0.5 nA at ss_cold (``make supply-off``,
extracted core). A schematic run of a one-off variant of the bench, not
kept, that read every transistor's current puts 99.9% of it in pfet_01v8 devices of 0.15 um length that are off with
the full supply across them, about 170 nA per um of width at 125 C and
1.98 V. About 25 um of such width is in relax_core, the 6 um output PMOS of
the CLK_OUT buffer the largest, because CLK_OUT is held low while EN is
low, and about 6 um is in the summer's trim and phase buffers. No limit
applies to the idle current, and nothing was changed.

1.10 Slope trim
---------------

The summer's slope trim holds binary segments of 1, 2, 4 and 8 slope
units of each kind. A slope unit is a quarter of a unit: two 1 um by 16 um
devices in series. The upper device of each kind is shared by the kind's
four segments, and each segment's lower device takes its binary share,
because every segment's drain sits at SUM or at DUMP, which the replica
holds together. Each slope bit sends one kind of its segment to SUM and the
other to DUMP through one buffer and four switches. Two fixed units of each
kind were taken out to make room for the 3.75 units that the slope trim adds
at code 8. One step tilts f(125 C)/f(-40 C) by 0.120% to 0.123% at trim
code 32 and moves I_SUM at 25 C by about 0.012%, 0.097% at most over the 16
codes (``slope`` bench, schematic, tt, ss_cold and ff_hot). The sixteen
codes span 1.84%, about 4 sigma each way of the 0.23% hot-to-cold spread
that the bandgap's offset leaves. The step is a little finer than the 0.15%
of the plan, which halves the rounding residual and still covers the
spread.

**DC sweeps read false states and sized the first slope units wrong.**
Under the sign-off's compatibility mode every point of a DC sweep is
solved from scratch. A sweep of the slope code at 125 C found points with
28% more current than a start-up transient at the same temperature, with
VTH in place, so the tilts it gave were wrong by several times. From them a
third of a unit seemed to give 0.07% a step and two thirds 0.4%, and the
first cells used those sizes. A nodeset taken from a start-up transient at
each temperature, with two gmin steps, was right at ss_cold but at tt the
-40 C points failed every stepping method and fell back to transient
operating points of minutes each. The ``slope`` bench is therefore a
transient: at each temperature the bias starts from EN low and the code
steps from 0 to 15 at 2 us a code from 30 us, which takes about 8 CPU s a
corner. The quarter unit was sized from that bench.

**The trapezoidal rule kept I_SUM ringing.** At ff and 125 C the first
hold of the ``slope`` bench rang by 0.05% with a period near 1 us and did
not decay, while every later code was still. Gear integration reads the
same current to 10 ppm, so the bench uses it, as the curvature bench does.

**The registered target missed setup.** The first slope search subtracted
count_stored and compared the two distances in the cycle in which the last
window closed, and the routed block missed setup at the slow corner by
2.03 ns. The distances are now registered and the nearer code is chosen
one reference cycle later, which leaves 0.634 ns of setup slack (``flow``
bench) and delays every result by 7.8 ns.

**The Verilator shim reads output bits from 31 up wrong.** ngspice's shim
tests each output bit with a shift of an int, so bits 31 to 38 of the
logic's output vector, which carry count_found[13:6], read as other bits.
A test deck with a 250.5 ns clock read a count of 16336 for 8208. Both
d_cosim libraries are now built from a copy of the shim that shifts a
64-bit one, and the same deck reads 8208.

**Icarus reads a concatenation as unknown.** In Icarus 13.0
``$isunknown({TRIM, SLOPE})`` returns 1 for two known vectors, so the
model's clock never started and the logic bench stopped at its time limit.
The model tests each vector alone.

**The dac bench's DC sweep failed on the new summer.** With the slope units
in the summer, the dac bench's nodeset and two gmin steps let 55 of its 64
points at ss_cold fall back to transient operating points, and one landed
on the zero-current state, so its smallest step read -99.99%. A shunt of 1
TOhm on every node solved every point at tt but not at ss_cold. The dac
bench is now a transient like the slope bench, and reads the same steps as
the DC sweep did to 0.001% (0.777% and 1.514% at ss_cold, 0.564% and 1.730%
over the 20 tt samples); the planted DAC fault read -0.051% at ss_cold, and
reads -0.048% with the shorter holds described next (clean-clone CI run of
commit c8c53fe). The code first stepped at 2 us a code from 30 us, which
took 11 to 14 CPU s a run against 2 to 3 s for the DC sweep at tt. Each
code change costs about 100 time points whatever the hold, so 1 us holds
from 24 us, from pulse sources, save only about a tenth of that, with the
same steps within 0.001 percentage points. The DC sweep with the shunt,
tried again on the redrawn slope units, took 1.5 CPU s at tt and ff_hot but
20 s at ss_cold, where every point failed gmin stepping and was solved by
source stepping. It is not kept: each of its points is still solved from
scratch and may land on a false state, as one did on the first slope
units, where the transient reads every code from the running bias.

**The model bench's grid points fell back silently.** With the slope units
in the summer the model bench stopped at tt on a temperature-grid point
0.31% off its curve, and the point solved alone gave the same value.
ngspice's operating point often failed and fell back on its transient
operating point, which had not settled and read I_SUM 0.2% to 0.8% off,
and a nodeset 0.5 mV different decided whether a point converged. Each
operating point of the bench now echoes its name first and ngspice runs
line-buffered, so a fallback is tied to its point. A point that falls back
or lies off the curve is solved again alone with up to five other solver
settings, and the bench stops if none solves it. Every deck of the bench
carries a 1 TOhm shunt on every node (``rshunt``), which moves I_SUM by
about 1e-5 and solved all 102 points of a test grid at tt. The summer deck
holds the core's first ramp at 1.2 V, above VTH, so that its latch has one
DC state, because two -40 C points at ff_hot found no solution with both
ramps discharged.

**Aiming the hot search at the 25 C count left the cold end low at
ss_cold.** In ``make slope-drift`` with the hot search aimed at the stored
count itself (recorded in build/sweeps/slope_drift_offset0_*), the ten
ss_cold samples drifted by 0.17% to 0.53% and one lay beyond 0.5% at -40 C
and 1.62 V. After the search the 125 C points lay within 0.08% of 25 C at
every sample, and what was left was the cold end of the curvature, which
the rotation about 25 C does not reach, and the supply spread at -40 C.
Read against the slope step at each temperature, every ss_cold sample had
its best code one to four steps below the one found. The tester now stores
the 25 C count plus 12 counts, which aims the hot search about two steps
(0.15% of f) below the 25 C frequency. The same target took the ss_cold
samples to 0.13% to 0.46% and moved the ff_hot samples from 0.11% to
0.32% up to 0.16% to 0.43%, every sample within 0.5%.

**Two ff_hot samples lost their operating point.** In both runs of ``make
slope-drift`` above, ff_hot samples 1 and 3 failed gmin and source stepping
(sample 1 at 25 C and trim code 0, sample 3 at -40 C), and their transient
operating points ran past the 30-minute limit. With a 1 TOhm shunt on every
node, as in the model bench, all ten ff_hot samples ran. One -40 C point
in each of samples 1, 3, 9 and 10 still started from a transient operating
point, and those records step by at most 0.076% from cycle to cycle, as
the others do. The ss_cold samples run again with the shunt moved only
their -40 C points at 1.62 V and 1.98 V, each of which starts from a new
operating point after the supply changes, by up to 0.05%, and sample 5
went from 0.456% to 0.501% at -40 C and 1.62 V. The records are read from
0.3 us, while the bias still settles (signoff/pending,
drift_record_settling), so two starting points give two readings. On the
redrawn slope units below, ``make slope-drift`` with the shunt gave 0.15%
to 0.32% at ss_cold and 0.19% to 0.37% at ff_hot, every sample within
0.5% and no point started from a transient operating point (README,
section 2.2). Its seeded samples are not the same parts as before: a
sample's period at code 63 moved by up to 1%, against 0.05% without
mismatch.

**The slope units' stacks cost a third of every whole-circuit run.** The
clean-clone CI run of commit 48787e1 took 124.4 CPU minutes against 78.7
before the slope trim. The first slope units were stacks of four 1 um by
8 um devices, in the unit's own model bin, one stack a segment. ngspice's
own counts on the osc bench at tt gave the same time points and iterations
within 2% with and without them, but every iteration evaluates every
device, and the slope trim had added 64 devices to the 225 of the
circuits, 32 in the stacks and 32 in the four steering cells. The slope
units are now two 1 um by 16 um devices in series, the upper one shared by
the four segments of a kind: 10 devices in place of 32. In one
side-by-side run at tt on this host the osc bench took 30.2 CPU s on the
circuits before the slope trim and 34.6 s on the new ones; in another,
31.9 s before and 41.8 s with the stacks. The new units fall in the kit's
next length bin; the step went from 0.118%–0.121% to 0.120%–0.123%, and f
at code 32 and tt moved by -0.046%. Three other ways were tried and not kept:

- One 0.5 um by 16 um device a segment, 8 devices in all. Such narrow
  devices fall in another width bin of the kit and carried about 1.75
  times a quarter unit, which moved f at code 32 and tt by +1.4%.
- Switching each segment on and off, with two switches a bit in place of
  four and no path to DUMP. The gate charge of the segments that turned on
  kicked VBP and VBPC at each code change, and I_SUM still moved by 0.11%
  to 0.26% between 1.0 us and 1.9 us into a hold (``slope`` bench at tt,
  ss_cold and ff_hot), where the steered segments keep their operating
  point and settle within 11 ppm.
- ngspice's device bypass (``bypass=1``), which saved nothing on the osc
  bench.

What is left of the CPU growth stands in signoff/pending (ci_cpu_time).

**The model bench's two insertions cost about 50 CPU s a corner in
Icarus.** The run of the trim logic around the 200 model samples took
about 10 CPU s a corner with the 25 C search alone, and 55 s to 63 s with
the count and the slope search, which take its record from about 60 us
to about 450 us of the 128 MHz reference. Verilator built the same top,
with the calls into each sample's model taken out since it cannot resolve
them, in 126 CPU s, more than the whole Icarus run, so the bench stays in
Icarus.

**The first corner-mismatch run stopped at ss_cold.** ``make
corner-mismatch`` first ran the osc and dac benches of signoff/denro.toml
with ``--corner ss_cold``, which judges every row of those benches at that
corner, and the locked osc_typical row, held at tt only, read 3.25 MHz
against its 3.8 MHz and stopped the target before ff_hot. The target now
runs sweeps/mismatch.toml, whose own rows hold the specification's duty
and DAC-step limits over ten seeded samples at ss_cold and ff_hot and
leave osc_typical to tt.

**The logic kept its first run's stored code.** The first ``make
slope-search`` read trim code 0 in the 125 C insertion and at power-up,
found slope code 15 with out_of_range, and read 2.80 MHz at 25 C. d_cosim
passes an input to the logic only when it changes, and the logic keeps its
state across the runs of one deck, so the stored words that the script
loaded from DC sources never reached it. The deck now presents every
stored bit inverted until 10 ns and then true, as a store read after
power-up, and the same run found slope code 6 with no flag.

1.11 Drawn bias leaves
----------------------

The bias was rewritten in the form that is drawn before any layout was
made. bandgap and ctat_bias are now the level above two leaf cells each
(bandgap_amp and bandgap_core, ctat_ota and ctat_core), so that the loop
benches, which break each loop between its halves, take their phase
margins on the extracted halves. Units stay ``m = mult = N`` of the unit,
wide gates became fingers of one width, every res_high_po became a string
of one kit-width segment, and the MIM capacitors over 30 um became arrays
of equal units. The segments are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 28 22 28

   * - Resistor
     - Segment
     - Segments
     - Value at tt
   * - R1, R2, R3, RZ
     - res_high_po_1p41, 59 um
     - 2, 19, 16, 3
     - 27.8, 264, 222, 41.7 kOhm
   * - RA, RB (divider)
     - res_high_po_0p69, 123 um
     - 4, 17
     - 235, 998 kOhm
   * - RS (OTA degeneration)
     - res_high_po_0p69, 181 um
     - 3
     - 258 kOhm
   * - RB (amplifier bias)
     - res_high_po_0p35, 224 um
     - 10
     - 2.24 MOhm

The kit's combined models used by sign-off give the kit-width names as the
generic res_high_po at that width, with one head of about 221 Ohm at
1.41 um, 409 Ohm at 0.69 um and 717 Ohm at 0.35 um on every segment.
Because R1, R2 and R3 share one segment, their ratios are counts of
segments and the heads cancel in them.

**R2 one segment from its ratio tilted the drift by 0.77%.** R2 to R1 went
from 9.76 to 9.5, the nearest count of the shared segment, which takes
2.7% from the PTAT share of VBG. VTH then falls 47 ppm/K faster, and with
the pass device at 68 units the drift bench at tt read -0.29% at -40 C and
+0.48% at 125 C (schematic). The pass device's count sets the CTAT unit
current, so it was tuned again with R3 at 16 segments: 67 units gave
0.24% and 66 units 0.17%, with the worst point at -40 C. One unit moves the
hot-to-cold tilt by about 0.42%, so 66 is kept. The CTAT unit current rose
by 2.7% against the strip-drawn circuit, which moved the knees from
62 C and 11 C to 67 C and 16 C (curvature bench, extracted). The
amplifier's fingers and RZ in three segments left its phase margin at
58.4 degrees at tt (extracted halves), against 60.2 before. The tuning
ran the drift bench at tt on the schematics, and the leaves were drawn in
parallel with it, so the drift, osc and trim benches ran at the three
corners on the merged extractions and not on the schematics first.

**The drift bench read the settling of the bias.** Read cycle by cycle, the
first two cycles after the ``.ic`` release ran 0.16% to 0.40% and 0.06% to
0.15% slow while VTH and the gate lines settled from the core's first
kicks, and every cycle from 0.85 us lay within 0.025% of the last ones
(schematic, tt, all 15 records). The bench now reads four whole cycles
from 0.8 us in records of 2.1 us, where it read from 0.3 us in 2.4 us, so
every point is read settled and each record is 12% shorter. The largest
cycle-to-cycle change of the period, which the bench also prints, fell from
0.105% to 0.011% at tt.

**LVS saw a resistor string one segment short.** The planted layout fault
was first R3 drawn with 15 of its 16 segments, which the plan expected LVS
to pass. The sign-off's LVS merges the series string and compares its
length, and reported R3 at 885 um against 944 um. The planted fault is now
every R3 segment drawn 58.5 um long for 59 um, 0.85% short, which LVS
passes inside its 1% and the ctat_core row ``r3_units`` (R3 in units of
its own segment, 15.9 to 16.1) fails at 15.84 to 15.88 over the corners.

**signoff extract needed the netlist it was to make.** Each leaf's own
configuration names its merged netlist as ``extracted``, and ``signoff
extract`` on that configuration first checks that file, so a clean build
could not make it. ``make layout`` extracts through layout/extract.toml,
which lists the leaves with their layout and schematic only.

**The offset benches cost 30 CPU s a sample.** A DC sweep of 1000 points
found the crossing of the amplifier's output, and 30 samples took 15 CPU
minutes. A bench source now feeds the output's distance from its target
back to INP, so one operating point gives the offset, 30 samples take
about 10 CPU s, and the figures agree with the sweep within its step.

**The kit holds the 3.4 um pnp under another name.** The only
W3p40L3p40 pnp cell in the kit's GDS is sky130_fd_pr__rf_pnp_05v5_W3p40L3p40.
Magic extracts it as sky130_fd_pr__pnp_05v5_W3p40L3p40 by its emitter area,
and LVS matches it with the schematic's device.

**Magic wants more room at a gate contact than the kit's deck.** Magic
needs 0.235 um from a poly contact to p diffusion, against 0.19 um in the
KLayout deck, so the curvature and ctat_core rows place their gate
contacts 0.245 um from the diffusion.

**The hinge overshoot is not what holds the bandgap's start-up.** Three
changes were tried on schematics at ss_cold (curvature and bg_start
benches), against 13.52 us for the bandgap's settling after a supply ramp,
with I_PTAT itself settled at 12.80 us and the hot hinge peaking at
246 nA:

1. A cascode on the hot hinge's output, its gate on HR (the CTAT mirror's
   diode, which stays at ground until VBPC is up): the peak fell to
   128 nA and the settling to 13.34 us. The cascode took 0.04% from the
   hot correction at 125 C.
2. A stronger start-up, XS3 at 2 um for 4 um or XS1 at 8 um for 20 um:
   I_PTAT settled at 11.89 us or 12.62 us, and VTH at 13.07 us or
   12.96 us.
3. Both, with the cascode: I_PTAT settled at 11.62 us, but VTH only at
   13.70 us.

At ss_cold the bandgap can start only near the end of the 10 us ramp, when
VDDA covers VEB and the mirror's VSG, and VTH then follows VBG through the
divider and its 2.3 pF, a time constant of about 0.8 us, so it settles 1.5
to 2 us after I_PTAT whatever the start-up does. Reaching 12 us would take
a smaller VTH capacitor than the 2 pF that comparator kickback needs, or a
path that charges it at start-up. None of the three changes was kept, and
the item stays open with its best figure, 12.96 us on schematics.
