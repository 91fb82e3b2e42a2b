======================
ifbpf design failures
======================

Each design failure met while building the IP is kept here with its cause and
fix, newest last.

1 First whole circuit
=====================

1.1 Transconductor and integrators (gmc_core)
---------------------------------------------

F1. A pair of L = 0.5 um gave Q = 5.9 and -5.7 dB of passband gain, because its
output conductance loaded both integrator nodes. The pairs went to
W/L = 12/1 um.

F2. With 0.85 pF of MIM the slave ran 19% high, because the weak-inversion
pairs have more gm than the first-cut budget assumed. The MIM went to
1.05 pF (26.5 um square) with D kept at 0.3.

F3. Node loss is 5.5% to 8% of G against the 1% budget, so Q depends on the
tail current (8.3 at ss_hot against 12.0 at ff_cold at a fixed 10 uA). The
pairs run at Vds about equal to Vgs with an intrinsic gain of 22 to 27, so
gds/(2 gm) sets the loss whatever the degeneration. Gq was shrunk so that Q
is 10 at tt. Open: a cascoded pair or loss cancellation is needed.

F4. Excess phase is 0.8 to 1.0 deg a transconductor against the 0.3 deg
budget. Open, together with F3.

F5. PMOS-only pass gates on the half-B load gates turned off at ss_cold,
where the CMFB output falls to about 0.35 V. They became transmission gates.

F6. At ss_cold with itune at 10 uA or more, the core's operating point and
its power-up transient landed in a latched state with integrator 1 near 0.1 V,
which cuts off the CMFB followers. Since the slave's idle copies are tied
off (F36) the operating point and power-up at ss_cold, 19 uA come out right,
but no start-up aid was added and the latched state may still exist. Open.

1.2 Master and amplitude loop (gmc_core, amp_loop)
--------------------------------------------------

F7. The first master ran at 236 to 400 mV and 11 to 12 MHz, because the
proportional path was weak and the negative-g gate node discharged slowly at
sub-microampere current. The reference side is now mirrored back as a
push-pull sink on vng, and the negative-g tails are small.

F8. The master's common mode oscillated at 3.3 MHz (0.74 to 1.05 V), because
the negative-g tail current was supplied through the integrator-1 CMFB. The
pair now has its own PMOS loads mirrored from its tail; the slave's idle copy
has its loads off.

F9. The amplitude loop rang or squegged with a pure integrator, since the
envelope of the running master integrates by itself. A proportional path
(150 kohm with 2 pF) was added, with a floor clamp on the integrator.

F10. With the clamp floor above the operating point the loop behaved as
proportional-only and settled at 71 mV, which pulled the master -4.7%. The
sink was matched to the clamp, and the amplitude target is 20 mV peak
(0.3 Vov of the weak-inversion pairs).

F11. An averaging rectifier gave only 2.8 mV at 40 mV amplitude, so the loop
could not recover from an overshoot and the oscillation died. The rectifier
now follows the peaks.

F32. A quiet master sat near its running operating point, because the
integrator's floor clamp held vi at the sink threshold, and a kick that came
late died away. The clamp was removed, the proportional path made symmetric,
and the largest negative-g current now comes from an itune/40 source that
every other path only subtracts from, so a quiet master rests at the largest
negative conductance.

F33. The follower rectifier rises with the square of the amplitude below
n Ut, so a few millivolts of offset set the amplitude. A preamplifier of gain
about 2 and a replica reference that carries no signal were added. A
one-diode replica gave 12.8 mV of reference offset; a full replica of one
preamplifier side replaced it.

F34. With 1 pF on the rectified node the loop squegged after the start-up
overshoot, because the node fell too slowly with the envelope. It is now
0.25 pF.

F35. An integrating mirror of 1/2 um in moderate inversion balanced the
zero-amplitude error near the running point; 4/1 um in weak inversion does
not.

F36. The operating point was singular at the slave's idle rectifier-reference
node and other floating idle nodes. The idle copies are now tied off (drain
and source of the idle preamplifier inputs at vdd, a discharge device on the
idle kick capacitor), which moved the slave up by about 0.9%.

F37. The master's amplitude settles at 37 mV to 55 mV against the 20 mV to
25 mV that keeps its pulling under 0.5%, and at ss_cold (19 uA) and ff_cold
(5.5 uA) the envelope has not settled within 5 us. The amplitude is set
mainly by the integrating pair's own offset, and the loop currents come from
the fixed bias while the plant gain follows itune. Open.

1.3 Common-mode loops (cmfb_amp)
--------------------------------

F12. The first CMFB had 28 deg of phase margin, because the high-impedance
output and the integrator's common-mode node are both slow poles. Lead
capacitors of 200 fF from the follower outputs to the output and a 0.3 uA
error-amplifier tail raised it to 47 deg or more.

1.4 Tuning loop (squarer, pfd, chargepump, loop_filter)
-------------------------------------------------------

F13. A transmission gate in series with R measured 11.2 kohm at ss_cold,
1.08 V, where both devices have about 0.53 V of gate drive. The switched rppd
moved between C1's bottom plate and vss, shorted by one NMOS with the full
supply on its gate (180 ohm at ss_cold); the loop impedance is unchanged.

F14. Plain long-channel NMOS mirrors in the charge pump gave 13% to 18%
up/down mismatch over the control window, because the kit NMOS has an Early
voltage near 2 V even at L = 8 um. The down sink and the reference leg are
cascoded at the same drain voltage, which gives 1.7% to 4.6% at every corner.

F15. Doubling the pump's PMOS units to 32 um raised the mismatch to 7.2% at
the bottom of the window; the units went back to 16 um.

F16. Precharge switches of 4/8 um needed 1.02 us to settle C1 at ss_cold.
They were widened to 12/24 um (0.34 us).

F17. The pump current was 4% to 14% below icp/2 (4.32 uA at ss_cold), because
the input diode ran at Vds = Vgs while the cascoded outputs sat at 0.15 to
0.2 V. The input units are now the same self-biased cascoded units as the
outputs (48/1.5 um cascodes, whose lower Vgs holds every mirror drain at 0.12
to 0.19 V), which gives icp/2 within 2.8% at every corner.

F17a. The pump's cascode gate came from a copy of the PMOS bias, which came
through a leg cascoded by that gate, so both stayed off until leakage broke
the loop about 1.1 us after enable, then jumped and kicked the tuning current.
All cascode gates now sit on icp, so there is no second bias loop.

F17b. The down sink started with icp while the up source waited for its PMOS
bias, so the off-branch buffer fell to ground and the sink cascodes' gate
charge kicked icp by 2%. An NMOS clamp from vctl holds the buffer up.

F17c. Up pulses deliver about 23% less charge than the DC current predicts in
the phase-step bench at tt. Open; the larger capacitance behind the narrow
steering switches is the suspect.

1.5 Bias, V-to-I and sequencer (cgm_bias, v2i, bias, tune_ctrl)
---------------------------------------------------------------

F18. The V-to-I floor came out at 0.73 instead of 0.55 of the constant-gm
current. A 1/2 um kit NMOS mirror gains 33% in current between 0.25 V and
0.7 V of drain voltage, and still about 8% per 0.3 V at L = 8 um. Every NMOS
mirror whose drain swings is now cascoded from a stacked diode with 4/8 um
bottom units.

F19. The V-to-I top end stalled near 1.7 at ss_cold, because a narrow PMOS
diode held the steering pair's drain at 0.51 V. The PMOS mirror went to
10/2 um units and the pair became wider and weakly inverted.

F20. The V-to-I map spread over 0.55 V of control voltage instead of 0.35 V,
from the weak-inversion pair's own 1/gm and its exponential ends. Four
resistor units replaced six. The ceiling still creeps by about 0.5 a volt
above 0.75 V because of the tails' output resistance.

F21. A strong start-up pull-up (0.5/8 um) in the constant-gm bias moved its
current by 12% at ff_cold and drew 1.5 uA. It became 0.5/30 um, which is off
in operation.

F22. The sequencer's transistor-level bench stopped with "timestep too
small" around the kit flip-flops under gear integration at reltol 1e-4.
Its own decks use trapezoidal integration at reltol 1e-3.

F23. vpre took 1.3 us to precharge the 20 pF loop-filter capacitor with a
7.5 uA buffer tail; a 10 uA tail gives 1.0 us at tt, which is still slow
against the kick about 0.56 us after enable (see F26).

F27. The V-to-I's 136 mirror units of 32 um2 loaded its gate node with about
13 pF, so the tuning current started only 0.3 us after enable. The units
became 1/2 um with the same W/L.

F28. The core's tail gates (about 1740 um2) made the tuning-current node take
about 0.5 us to charge through its own diode. A follower in the V-to-I now
charges it first and stops once a fifth-size replica of the core diode sinks
its weak pull-up current. A 0.5/20 um pull-up beat that sense at ss_cold and
left the tuning current 20% high; a 0.5/60 um pull-up does not.

F29. The vpre buffer's followers, hung on the shared reference mirror, pushed
it up by about 20 mV when vpre jumped, so vcm and the bias currents settled
late. The pull-downs became short cascoded units.

F30. A symmetric OTA for vpre collapsed its cascoded mirror while slewing and
overshot by 76 mV. The simple mirror-load OTA was kept.

F31. vpre gives f = 0.91 at ss_cold and 1.085 at ff_cold against 1.0,
because the replica's control device drains to a different voltage than the
V-to-I's, and the V-to-I's own output copy gains up to 7% at ff_cold. Open.

1.6 Whole circuit
-----------------

F24. With enable low at t = 0 the whole IP's operating point did not
converge when the bench's iref source had 10 Mohm to ground in parallel,
and the forced-tuning-current bench failed its operating point with enable
high. Both converge with more Newton iterations (itl1 = 2000, itl6 = 500),
set for every simulation in the sign-off configuration. The iref source's
output resistance now returns to the supply.

F25. The whole-IP transient stopped with "timestep too small" at stiff nodes
(the supply behind 0.5 ohm, en behind 100 ohm, a bias diode), with gear or
trapezoidal integration: at 12 us of lock run it stopped 0.3 us before the
end at en. Every simulation now runs with gear integration, a 1e12 ohm shunt
from every node (rshunt, 1 pA at 1 V) and gmin of 1e-11 S, the supply is
ideal, and en is driven through 1 kohm onto a 10 fF wire estimate, which is
closer to the logic that drives it.

F25a. The whole-IP transient at tt, 10.7 MHz also stopped with "timestep too
small, trouble with node ibs" while the master was still quiet: the squarer's
balanced limiter chain held its CMOS stages at mid-rail. A 5/4 width ratio in
the last pair (6 mV there, under 0.1 mV at the input) parks mclk at a rail;
the run then goes on.

F26. In the whole IP at tt the master never started. At the kick, 0.56 us
after enable, vctl was still rising towards vpre, so the tuning current and
the master's common mode (0.70 V against 0.93 V) had not settled, and the
amplitude loop had already pulled the negative-g tail to zero.

F38. In the first full sign-off run the whole IP's operating point with
enable low failed at ss_cold and ff_cold in both ranges ("transient op
failed, timestep too small"), so those lock runs gave no figure. See F43.

F39. The same run stopped with "timestep too small, trouble with node en" at
tt (10.7 MHz, 1.59 us) and at ss_hot (10.7 MHz at 4.90 us, 21.4 MHz at
1.96 us). On a copy of the tt, 10.7 MHz deck, 1 pF on en (a 1 ns time
constant with its 1 kohm source) let the run pass 2.5 us. See F41 and F42.

F40. In those runs the master did not start from the kick at ss_hot in either
range, and at tt, 10.7 MHz it ran at 0.90 of the reference before the PFD
was released. The amplitude-loop changes of F32 were checked in the harness
with enable high from t = 0, not in the whole IP after an enable edge. Open.

F41. The enable pin fanned out straight to every block and to four flip-flop
resets in tune_ctrl, so the whole-IP run stopped at node en (F39). The pin now
drives one kit buffer in bias, whose output ena enables every block.

F42. With the buffer in, the tt, 10.7 MHz lock run still stopped with
"timestep too small", now at node ref on a reference edge. With ngdebug set,
ngspice showed every node as NaN from that step on. A single kit flip-flop
that toggles at 25 MHz does the same under gear integration at reltol 1e-4
after 240 to 330 clock edges, with or without rshunt and gmin, while
trapezoidal integration let the whole IP run to 4.1 us and no further. With
trtol = 2 (default 7) the same flip-flop ran 1,500 edges and every whole-IP
run so far has ended normally, so the lock bench, where the PFD's kit
flip-flops switch, now sets trtol=2.

F43. With the enable buffer the operating point with enable low failed at
ss_hot as well, and it still failed at ss_cold (F38): the first Newton
iterations gave NaN, then gmin and source stepping failed. With a 10 Gohm
shunt from every node (rshunt=1e10) instead of 1000 Gohm it converges at all
four corners. 100 pA at 1 V is far below every bias current in the IP, and it
moved the tt, 10.7 MHz centre by 0.02% (0.797% against 0.777% from the
reference).

F44. The lock bench averaged the supply current over the samples of its 1 us
window. Time points crowd at clock edges, so the edges' current spikes
counted several times over: two runs of one circuit at tt, 10.7 MHz gave
0.41 mA and 0.47 mA. The bench now takes the time average (0.371 mA in both),
and so do the final tuning and constant-gm currents.

F45. With trtol = 2 a lock run with tune_ctrl at transistor level took 37
CPU-minutes at tt, 10.7 MHz, and the 21.4 MHz run did not finish within its
60 minutes. The whole-IP benches now run tune_ctrl's gate netlist in
ngspice's d_cosim (Icarus), behind a kit buffer on every bridge
(ip/tune_ctrl_cosim.spice). The tt, 10.7 MHz run then takes 12.7
CPU-minutes and gives the same lock (4.108 us against 4.108 us, centre 0.777%
against 0.777%, Q 9.41 against 9.41).

F46. The startup bench ran the whole IP twice in one ngspice session (one
transient a span end), which the d_cosim instance cannot do ("This VVP
simulation has already run"). Both span-end masters now run beside the whole
IP in one transient. An operating point before that transient uses the
instance up as well: a small deck with tune_ctrl_cosim alone, run with `op`
and then `tran`, printed the same message and its kick never rose. The span
ends of a corner therefore cannot be read from an operating point and set
with `alter` in a deck that holds the whole IP.

F47. With the 10 Gohm shunt of F43 the bias settles in 1.06 us after enable
at tt, 21.4 MHz, against 0.36 us with 1000 Gohm: the integrator-1 common-mode
loops (cfs1 and cfm1) drift by about 45 mV for 1.5 us, to the same final
values. The start-up thus depends on what some node holds in power-down,
which only leakage sets on silicon. The node is not found yet; the damping
cell's half A, whose 25 nA tails charge a 6 mm rppd, is the first suspect.
Open.

F48. With the lock detector's ports added, the first lock and startup runs
logged "unknown output xx00 at 0" and were voided. d_cosim hands the inputs
over as unknown until its first step, so pfdrst and pre pass through x for
zero time while en resolves and the registers are cleared; no level reached
a bridge. An Icarus bench whose inputs stay unknown for 0.5 ns showed the
same single line with the old check and none with the new. The check in
ip/tune_ctrl_cosim.sv now judges the outputs 1 ps after each change, so an
unknown that lasts is still caught.

F49. The first self-checking logic bench found that a change of range
restarted the sequence two ref edges late (kick at edge 14 or 8, timeout at
66), on the RTL and the gate netlist alike. The restart branch loaded the
reference counter with 0, while the reset path loads 2 for the two edges the
range synchroniser takes. It now loads 2 as well.

F50. With the lock detector's flip-flops added, the transistor-level timeout
case of the tune_ctrl block bench (21.4 MHz, mclk held still) stopped with
"timestep too small" at node en under trapezoidal integration at reltol
1e-3, at 1.46 us; with gear at 0.18 us, with rshunt 1e10 at 1.04 us, and
with en driven by a kit buffer or loaded with 20 fF at 0.48 us. With the
sign-off's options (gear, reltol 1e-4, rshunt 1e10, gmin 1e-11) and trtol 2
the case runs to its end and releases at ref edge 64 (2.96 us after
enable), and the start-up cases give the same kick and release edges as
under trapezoidal integration (12 and 28 at 21.4 MHz, 6 and 19 at
10.7 MHz). The deck now uses those options.

F51. The lock run cut to 10 us spaced its two input steps 0.75 us apart in
both ranges. At 10.7 MHz that is 2.5 ring time constants, so the second
record still held 8% of the first ring, and the fit to the difference read
the tt centre at 10.490 MHz (1.96% low) while the single record read
10.782 MHz (0.77% high). The steps are now 16 reference periods apart (five
time constants in either range), which makes the 10.7 MHz record 11.5 us long.
At ff_cold, 10.7 MHz the tuning current still rings slowly at the end of the
record (5.88 uA at 7 us, 5.70 uA at 9.5 us, 5.74 uA over the last
microsecond; the tuning-loop margin there is 43 deg), so the lock time read
against a 1% band round the last microsecond's mean moves with the record's
end: 9.13 us with the 12 us record of d56d5b3, 7.77 us with 10 us and
7.48 us with 11.5 us. That figure is not a settled lock time until the loop
margin is met. Open.

F52. With the span-end masters fed from a constant-gm bias of their own, the
startup bench's operating point failed at ff_cold in both ranges (gmin and
source stepping both failed, "timestep too small" at the initial time
point). The whole IP alone and the two masters alone each converged, and so
did the pair with the masters' supply ramped from zero; with ideal tuning
currents in place of the mirrors its dynamic gmin stepping failed as well. With `.option noopiter`
the run starts with dynamic gmin stepping, which converges; the circuit is
unchanged.

F53. In the full run of 6a9896f the startup bench's post script failed at
ss_cold, 10.7 MHz after printing the bias settling (1.79 us): the master at
the low span end runs at about 5.2 MHz and gave 7 whole cycles in the 1.5 us
window it counts, where 8 are needed, so that run gives no start-up time.
The count is only a printed check of the span end, and a 2 us window gives
10 cycles (0.88 us and 0.86 us to 90% amplitude, read from the same record
outside sign-off). The startup bench now counts its masters over the last
2 us (F63).

2 Sign-off cost
===============

The sign-off ran 469 CPU-minutes, past the 200 that a two-core machine can
finish within CI's two hours. Each note below is a setting or record change
tried for that, and what it did. CPU times are user and system time on this
machine, under load from other runs.

F54. The lock run at reltol 1e-3 took 10.6 and 7.4 CPU-minutes at tt (21.4
and 10.7 MHz) against about 22.6 and 15.1 at the sign-off's 1e-4, with lock
time, centre error and Q within 0.011 points. At ff_cold it failed in both
ranges: the 21.4 MHz run stopped with "timestep too small" at 5.49 us while
it was locking normally, and the 10.7 MHz run settled at 10.09 MHz with the
converter at its floor and vctl still falling, where 1e-4 locks at 7.48 us.
At 3e-4 the ff_cold runs give 7.477 us and 6.769 us, 0.91% and 1.29%, Q 11.39
and 11.74, as at 1e-4, and the eight lock runs cost 88 CPU-minutes. At 5e-4
the ff_cold, 10.7 MHz run stopped with "timestep too small" at 7.76 us, so
3e-4 has little room. The lock bench runs at 3e-4.

F55. With an XSPICE device in the circuit ngspice holds trtol at 1 ("Reducing
trtol to 1 for xspice 'A' devices"), so the lock and startup runs have run
at trtol 1 since the controller went into d_cosim (F45), and the trtol 2 of
F42 did nothing. The control variable xtrtol overrides it: on the first
2.5 us of the tt, 21.4 MHz lock run xtrtol 7 took 27% less CPU, but with
xtrtol 2 the run hung inside d_cosim (both threads waiting, 5 s of CPU in
four minutes) at reltol 1e-4 and 3e-4. Decks with d_cosim set no trtol. The
stability bench, whose XSPICE gates need no co-simulator, sets xtrtol 7.

F56. A lone kit flip-flop toggling at 25 MHz through 100 ohm
(``benches/blocks/flipflop_toggle.sp``) stops with "timestep too small" at
node clk under every setting tried: reltol 1e-4 with trtol 2 and 7 at 17.2 us
and 20.6 us, 3e-4 with trtol 1 and 2 at 27.9 us and 16.5 us, and 1e-3 with
trtol 1, 2 and 7 at 1.8 us, 6.6 us and 1.0 us, all short of its 800 toggles.
The F42 finding that trtol 2 carries a lone flip-flop through 1,500 edges
therefore does not hold for this deck, and only whole-IP runs at every corner
qualify a setting. Open.

F57. ngspice's rusage gives "Total analysis time" from the wall clock: two
small runs sharing one core each reported 1.70 s for 0.76 s of CPU. The lock
bench's cpu_minutes and the README's lock-run CPU times were that figure, so
they grew with the machine's load. Every deck now prints the kernel's user
and system time of its own ngspice process (``benches/cpu_seconds.sh``), and
the command benches that of the runs they waited for.

F58. After the top was split into ``ifbpf_analog`` and the controller, the
first lock runs ran to the end and then failed at "no such vector mclk": mclk
is a port of the analog part, so it is named at the bench top (xdut.mclk),
not inside it.

F59. The offset bench's master frequency carries gear's phase lag, about
(w h)^2 / 3 at a step h, while the slave's centre comes from an AC analysis
with no such error. With the 1 ns step limit at reltol 1e-4 the master reads
0.40% slow at 21.4 MHz and 0.12% slow at 10.7 MHz at tt, and 0.65% slow at
ff_cold, 21.4 MHz, so offset_pct carries that bias. Halving the limit raised
the counted frequency by 0.27% and 0.09%, as the formula predicts. The bench
now runs at reltol 3e-3 with a step limit of 0.886 ns and 0.956 ns, which
keeps the tt lag where it was, so its figures are unchanged (at most 0.044%
a sample, 12 samples compared one by one). Removing the lag needs a 0.25 ns
limit and moves the nominal offsets by +0.39% and +0.12%. Open, with the
offset row. The same run found masters whose amplitude loop keeps cycling
(sample 1 at 21.4 MHz, 85 mV, swings 0.25% in frequency with a 0.46 us
period), so their figure moves by up to 0.14% with the counted window.

F60. The amplitude-loop margin followed the master's phase at the charge
step, which came at a fixed 4 us. A charge near a peak of the master output
moves its amplitude, one near a zero crossing mostly its phase. At reltol 1e-3
the phase at the step moved by 23 and 122 deg at tt and the margins went from
19.2 to 13.8 deg and from 8.5 to 20.3 deg, and at ss_hot, 10.7 MHz, high
span end the step cut the amplitude from 52.9 to 19.9 mV and read as
unstable, though the envelope settled within 1.5 us. The step now fires on
the master's first positive peak after 4 us, found from the quadrature
integrator's rising zero crossing, and the envelope is read from
parabola-refined peaks. With that, 1e-3 and 1e-4 agree within 1.2 deg at tt.
Every amplitude-loop figure moved, and the one that passed (ss_cold, 10.7 MHz,
low span end) moved from 67.84 to 70.36 deg.

F61. Every operating point of the stability bench, and the offset bench's,
used up its 2,000 direct Newton iterations (about 3 s each) before dynamic
gmin stepping converged. Both benches set noopiter, which starts with the
stepping and reaches the same operating point.

F62. In the trim search's master runs reltol 1e-3 moved the counted frequency
by -85 ppm at 10.7 MHz and about -1000 ppm at 21.4 MHz, and IM3 by -0.27 dB,
so the trim and im3 decks keep 1e-4. A 10-cycle counted window held at tt,
but at ff_cold and ss_cold, 21.4 MHz, the amplitude loop wobbles the master
by about 1% over 14 cycles and the pll margin moved by 0.4 deg, so the
window stays at 21 half-rate cycles. The unkicked im3 master started from
solver residue about 2 us in at 10.7 MHz, and its overshoot fell in the FFT
window (IM3 -43.12 to -43.19 dBc with the window's start), so it is now
kicked at 0.1 us as in the trim runs.

F63. The startup bench ran the whole IP and both span-end masters in one
transient (F46), so the IP's 700 devices were evaluated at every short step
of the masters: 350 CPU-seconds at tt, 21.4 MHz. The bench is now a command
that runs the whole IP from enable and the two masters as separate decks,
90 CPU-seconds together. The masters now take longer steps, so their counted
frequencies read lower (24.98 MHz against 25.43 MHz at the high span end,
the gear lag of F59); no row reads them, and the start-up times moved by at
most 0.024 us.

F64. With the startup bench split (F63), the ff_cold, 21.4 MHz bias settling
read 0.96 us, where the combined deck had read 1.66 us. Only the squarer's
bias (ibs) differs: from 0.75 us on it ripples by about 0.8% as the squarer
switches, and the 1% band round its final mean is touched at a time that
depends on the integration. That figure is not a settled one; the bias
settling row is open.

F65. Every operating point of the trim, im3 and pll decks also went through
its 2,000 direct Newton iterations before dynamic gmin stepping, at every
corner: the guide deck took 14.7 s with them and 3.9 s without. Those decks
set noopiter too. The lock deck, whose operating point with enable low sets
the kit flip-flops' states, keeps the default.

F66. Two further cuts of the lock run were tried at tt and ff_cold and
undone. Inverters in place of the buffers on the ref and mclk bridges (the
wrapper inverting back) took 5% fewer time points, and input steps at 7.5 us
in place of 8.5 us at 21.4 MHz shorten the record by a tenth. With both, the
ff_cold, 10.7 MHz run stopped with "timestep too small" at 8.22 us, and the
ff_cold, 21.4 MHz centre error moved from 1.29% to 1.39%. reltol 3e-4 thus
holds at ff_cold only as the deck stands, and the CI budget is not met
(ci_budget in ``signoff/pending``).

F67. xtrtol 7 in the lock deck at reltol 3e-4 (F55 had tried it only on the
first 2.5 us at tt): all eight runs stopped with "timestep too small", at
1.57 us (tt, 21.4 MHz) to 9.72 us (ss_hot, 10.7 MHz). The lock deck stays at
the trtol of 1 that d_cosim imposes.

F68. Trim and im3 decks, rerun from the full run of 3baf337 (schematic,
every corner and range). The trim runs' master read -1000 ppm at reltol 1e-3
(F62) because of the gear lag at the 1 ns limit: with reltol 1e-3 and the
offset bench's limits (0.886 ns at 21.4 MHz, 0.956 ns at 10.7 MHz) the last
trim run of every corner and range read -15 to +155 ppm from reltol 1e-4,
in 32 to 37 CPU-seconds where the tt, 21.4 MHz run took 71; reltol 3e-3
read up to -301 ppm. The trim runs now take 1e-3 with those limits.
The im3 figure had not converged in the time step at 10.7 MHz, where the
limit was 1/(50 fref) = 1.87 ns. IM3 at tt, reltol 1e-3, against the limit:

============  ========  ========  ========  ========
range         3.74 ns   1.87 ns   0.93 ns   0.47 ns
============  ========  ========  ========  ========
10.7 MHz      -44.20    -43.33    -42.81    -42.71
21.4 MHz      not run   -44.27    -42.74    -42.63
============  ========  ========  ========  ========

The old limits were 1.87 ns at 10.7 MHz and 0.93 ns at 21.4 MHz. The sign-off's
figure at 10.7 MHz was thus 0.4 to 0.6 dB optimistic at every corner
(ff_cold -31.89 against -31.31 dBc at 0.93 ns). The im3 deck now runs both
ranges at 0.934 ns with reltol 1e-3 (within 0.2 dB of 3e-4 at every corner
and the same step), and reads one 5 us beat period in place of two: the
tones and their odd products lie half-way between the bins of a 5 us
window at 21.4 MHz, which ``meas.twotone.tone_levels`` now reads by exact
Fourier sums, and 3 to 8 us read within 0.02 dB of 3 to 13 us at every
corner. The largest component off that grid at the slave's output is 59 dB
below a tone.

F69. The offset deck's master ran at gear's step limit (F59): 5,889 time
points and 28.7 CPU-seconds of 5.0 us at tt, 21.4 MHz. The trapezoidal rule's
frequency lag is a quarter of gear's at the same step: at 0.886 ns it read
the master 0.304% faster than gear did, as gear did at 0.443 ns. At twice the
step (1.772 ns and 1.912 ns) it reads as gear did before, with 2,827 time
points; over the 30 mismatch samples the offset's mean moved by -0.002 and
-0.012 points and its sigma by under 0.002, no sample by more than 0.037,
and the same five samples have no master in each range. The bench took 20.9
CPU-minutes in place of 30.0. Trapezoidal integration at 0.886 ns would
remove three quarters of the lag of F59 for a quarter more CPU than gear's.

F70. chgtol 1e-13 in the lock deck, at reltol 3e-4. The kit cells' internal
nodes hold a few femtocoulombs, so the default 1e-14 sets their truncation
tolerance, while the integrator capacitors hold more than 1e-13 C. On the
first 1.5 us at tt, 21.4 MHz it cut the time points from 8,580 to 3,992
(3e-14 gave 6,096; 1e-12 changed the controller's course and ended at
17.9 uA where the others were at 9.5 uA). Over all corners and ranges six runs
stopped with "timestep too small" between 2.34 us and 10.05 us, and the tt,
10.7 MHz run ended at 9.08 MHz. The lock deck keeps the default chgtol.

F71. CPU time depends on how many runs share this 8-core machine: the first
1.5 us of the tt, 21.4 MHz lock run took 111 s alone, 100 s to 111 s as one
of two, 103 s to 116 s as one of four and 126 s to 159 s as one of eight,
with the same time points. The eight lock runs took 83.1, 101.8 and 111.7
CPU-minutes in three full runs with every figure equal. The sign-off now runs
at most four runs at once (JOBS in the Makefile).
The full run of 51af129 took 176.2 CPU-minutes and 45.4 minutes of wall
time, and the own row ci_budget left ``signoff/pending``.

3 Circuit redesign
==================

F72. With a save list in its control block the noise deck printed "no data
saved for Noise analysis; analysis not run" and then "Too many iterations
without convergence", because the list left out the noise vectors. The noise
deck saves every node; the whole deck takes about 2 s.

F73. ngspice rejects .noise under KLU ("Noise simulation is not (yet)
supported with 'option KLU'"). Sparse 1.3 is this build's default, and the
noise deck names ``.option sparse`` so that no header can select KLU for it.

F74. The noise bench's first passband reader took the largest point of the
sweep, which read a biquad's peak 0.09% low at 500 points a decade; its unit
test caught it. The peak and the noise density at the centre are now read
from a parabola through the largest point and its neighbours.

F75. The core bench's first cut read node 1's admittance with Gq's tails off
but reused the node-2 sweep taken with Gq on. Every Y entry depends on both
probe sweeps, so Gq came out at -6.9% of G and varied with frequency. Both
probe sweeps are now repeated with Gq off.

F76. ``$ROOT`` is set only in plain decks, so ``shell sh
$ROOT/benches/cpu_seconds.sh`` in a command bench's deck failed with "ROOT:
no such variable". Command benches take their CPU time from
``spice.bench_main``.

F77. The core bench solves 14 operating points a run, because ngspice solves
one before every ``ac``; each needs dynamic gmin stepping. Without noopiter
each first ran the full direct Newton iterations, and the ss_cold, 21.4 MHz
run took 56 s in place of 22 s; nodesets at the common mode did not help
(67 s). The bench sets noopiter.

F78. At 100 points a decade the 3 dB points read Q 3.4% low at ss_cold,
21.4 MHz, high span end (11.40 against 11.79), so the core bench sweeps at
400 points a decade.

F79. The generated core (RV5) was replaced by a hand-written one in which
every transconductor instances one unit half with its count as a width
factor. Its first cut kept Gq as a fraction of a unit by length, with a
20 um pair channel at the unit's current density. At that length the pair's
transit frequency lies near f0, which the quasi-static model does not show,
so Gq's phase would be wrong in silicon while the simulation looked right.
Gq is now one unit with its pair unchanged and its tail and loads narrowed
to 1/28 (half A) and 1/10 (half B) of the unit current.

F80. A longer pair does not lower the node loss in this kit. At tt and
12 uA of tuning current the pair's gds/gm was 3.6%, 3.1% and 2.6% at
L = 1, 2 and 4 um (the load adds 0.8%), while at L = 2 um the excess phase
per integrator doubled, from 0.42 to 0.89 degree at 10.7 MHz and to 1.7 to
2.0 degrees at 21.4 MHz (runs core_tt against corex_tt). The stacked
cascode was rejected in review (RC1 to RC3). The pair stays at 1 um, the
parasitic net damping is 7 to 10% of G, and Gq is centred on its mean over
the lock points of all corners.

F81. On the new core the old amplitude loop let the master squeg in the tt
lock run: bursts of 180 to 330 mV peak to peak that died between them, so
the squarer gave one mclk edge and the control voltage ran to the ceiling.
The loop's gain and set point were sized for the first circuit's units.

F82. The constant-gm bias was first rebuilt as a beta multiplier of unit
pair devices at the unit's density with the resistor in the wide device's
source (K = 4). It kept the old corner pattern (the ss_hot to ff_cold
current ratio was about 1.0 where 1.27 is needed), because the resistor in
a source reads the source transconductance, and the gm R it set moved 16%
between weak inversion (ff_cold) and moderate inversion (ss_hot). The
resistor now sits between the gates with a mirrored sink through it, and
gm R of one unit holds at 0.61 to 0.64 at every corner. K = 1.25 to 1.5 was
worse, because mirror errors of 1% to 2% grow by 1/ln K, so K = 2 stays.

F83. The uncascoded gate-shift bias moved icgm by 15% between 1.08 V and
1.32 V, through DIBL of the wide device and the PMOS drain mismatch.
Stacked-diode cascodes and longer PMOS brought it to about 3%. With 4 um
PMOS fingers the bias settled at ss_hot in 0.40 us; 2 um fingers give
0.22 us.

F84. The V-to-I converter's first count (tails 13:25) flagged its ceiling
at 1.86 at ss_cold, because the uncascoded tails lose current at the low
tail Vds there. Tails of 15:31 put the flag at 2.12 or more at every
corner.

F85. The core's tuning-current diode ran at Vds = Vgs while the tails sit
at the pair's source voltage, so a unit got 0.95 of itune/4 at ss_hot and
1.25 at ff_cold, which widened the lock-factor spread by 1.32. The input is
now a replica: four pair devices with their gates at vcm stacked on four
unit tails. With it the lock factor at ff_cold fell to the converter's
floor of 0.48, so the fixed part went from 12 to 11 units (floor 0.43).

F86. The rebuilt amplitude loop (two resistor-loaded stages, overdrive
replica, follower rectifiers) first squegged at tt between 10 and 110 mV.
Its proportional pair ran backwards into vng, its integral pair had no
drain voltage, and with both fixed the envelope still rang with a 1 us
period at every proportional gain tried. The cause was vng: 3 pF of
negative-g tail gates charged by the diode's 25 uS, a pole at 1.3 MHz. A
follower now drives vng from the diode's drain, and the envelope settles
without ringing.

F87. The max-follower rectifier of the zero-amplitude master shares its
current between both followers, which lifts rs by about nUt ln 2 (25 mV)
over a single follower. With the reference at 8 mV (tt, low span end) the
detector then saw almost no error before the kick, and the master at the
low span end and at ss_hot started from a weak source of itune/48 or died.
The fixed source is itune/24 and the proportional path adds to it.

F88. In the first whole-IP runs of the new core the master never oscillated:
at enable the tails followed itune within 0.15 us while the CMFB, slewing
11 pF of load gates with 0.3 uA, moved cf by 0.03 V a microsecond. The
second integrators fell to 0.05 V, Gm3 went off, the first integrators rose
to 1.16 V, and both master and slave stayed latched there for the whole
10 us. Three quarters of every load are now mirrored from a replica of the
tail current (twelve unit tails into sixteen fixed loads), so the loads
follow the tails from enable on and the CMFB trims a quarter.

F89. A CMFB with split, rhigh-degenerated tails (6 uA of slew at the old
small-signal gain) was tried first. Its low gain turned the mismatch of its
NMOS mirror into an 80 mV common-mode offset, and it unlatched the first
pair of integrators only to latch them the other way round. The original
CMFB amplifier stays.

F90. With the loads replica-biased, the common modes of the two
integrators still swung in antiphase with a period of about 0.4 us and
growing amplitude. A gate common mode that moves the pair's sources moves
the tail current through the tail's output conductance, which pulls the
other integrator's common mode the opposite way, and two such inversions
make a positive loop through Gm2 and Gm3 beside the four CMFB loops. Tails
of 16u/4u in place of 8u/2u (same W/L, half the output conductance) were
fitted, but the ring still grows at tt. The integrators' common-mode loops
are unstable closed loop, and at tt, 21.4 MHz the slave's common mode
oscillates by itself, which moves the slave's centre far from 21.4 MHz even
at the control voltage that centres it by AC. The stability bench breaks one
CMFB output at a time, which leaves this loop closed and unseen, and the AC
and ring-down benches start from the operating point, an unstable
equilibrium, so none of them showed it. The loop is open.

F91. The amplitude loop's mirrors from the tuning-current gate were sized
against a diode of L = 2 um. Once the core's diode became a replica at
L = 4 um, the mirrors of L = 2 um carried about half their intended share at
ss_cold, and the master's start source fell to a fifth of the unit density.
The mirrors from vtn now use L = 4 um.

F92. At ss_hot the detector's first stage ran with 60 mV across its pair,
because its rhigh loads grow at wcs and 85 C while the constant-gm current
follows rppd. The loads went from 92 to 60 kohm and the degeneration from
33 to 16 kohm, which keeps the stage's gain at about 3.

F93. The amplitude loop with the new core is not settled. With the fixed
source at itune/24 and the proportional path at itune/12 a side (the landed
sizes) the master holds 37 mV at the tt, 10.7 MHz low span end and 35 mV at
ff_cold, rings between 2 and 55 mV at tt, 12 uA, and dies at ss_hot and
ss_cold after the kick (core_master block bench). A source of itune/8
starts every corner but squegs at tt. A source of itune/8 with a third of
the proportional gain runs at every corner, at 250 mV to 590 mV, where the
master's frequency falls by up to 35%. An integral path wound up at the
start overshoot and held the master off (F86 covers the first loop). The
detector's response at 1.08 V is the open question: at ss_hot the rectified
difference moved by under 2 mV between a quiet master and one at 475 mV.

F94. The first sign-off run of the redesign printed no IM3 or noise figure:
the harness that both benches include now instances ``cgm_bias`` for the
detector's bias, but their cell lists in ``signoff/ifbpf.toml`` did not name
it, so ngspice stopped on an unknown subcircuit. Both lists name
``cgm_bias`` now.

F95. At ff_cold the V-to-I converter does not come down to the floor of 0.43
of the constant-gm current that F85 set. Its output there stays above the
current that centres the slave in either range, so no control voltage
centres it. In the whole-IP lock run at ff_cold, 10.7 MHz the loop drives
vctl to the bottom with ``flo`` high, and the master sits at its frequency
at the floor current (13.5 MHz in the sign-off run of 184ac3c, schematic).
The README and the pending list first put that run-off down to the
amplitude loop (F93). The core bench feeds the core ideal shares of 0.44 and 2.1 of the
constant-gm current in place of the converter, and the pll bench sweeps
vctl from 0.25 V only (10.2 uA at ff_cold in the same run), so neither
showed the floor. The floor is open.

F96. Two statements in the README claimed more than any run had shown. The
pin table gave ``en`` low as drawing below 1 uA, but the bias benches read
the power-down current of the bias chain alone, never with the core, and
``iref`` stays a diode that keeps sinking the reference current while
``en`` is low. No requirement sets a power-down current. The bias-settling
figure stood for every bias and common-mode node, but the startup
bench reads the bias nodes and the CMFB outputs, not the integrators' common
modes, which ring (F90) and settle later. Both statements now say only what
holds.
