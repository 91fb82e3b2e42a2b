# ifbpf

ifbpf is a tuned gm-C bandpass IF filter for IHP SG13G2. It is a
differential second-order bandpass with Q = 10 and 0 dB passband gain, centred
at 10.7 MHz or 21.4 MHz by the `range` pin. Its centre frequency is held by
indirect master-slave tuning: a master biquad built from the same integrators
as the filter oscillates inside a charge-pump PLL locked to `ref`, and the
PLL's tuning current sets the tail currents of master and slave alike. Every
transconductor is built from two equal halves, and the 10.7 MHz range switches
half B off, so the PLL runs at the same tuning current in both ranges. The
master carries idle copies of the slave's damping cell and input
transconductor, and the slave idle copies of the master's negative-g pair,
rectifier inputs and kick switch, so every integrator node is loaded alike.

```
             +------------------- gmc_core -----------------------------------+
 inp,inn --->| Gm1 -> [C1] -> outp,outn ---------------------------------------|---> outp,outn
             |  Gq (damping)   ^ Gm3  | Gm2 -> [C2]        slave biquad        |
             |  idle copies of the master's extra devices                      |
             |  Gm1 dummy  -> [C1] ------------> m1p,m1n (squarer, amp_loop)  |
             |  negative-g, idle damping cell  Gm3 | Gm2 -> [C2]   master      |
             |  tail mirrors <---- itune                                       |
             +-----------------------------------------------------------------+
   cmfb_amp x4 (source-follower sense)     amp_loop: master amplitude -> negative-g tail
   squarer: master -> mclk                 ref -> pfd <- mclk -> chargepump -> loop_filter -> vctl
   cgm_bias (unit pair devices, unit rppd) -> v2i (from vctl) -> itune, icp
   bias (en and range buffers, iref, vcm)  tune_ctrl: ena, range, ref, mclk, flo, fhi -> pfdrst, pre, kick, lock
```

## 1 Pins

The top cell `ifbpf` has the following pins.

| Pin        | Direction | Function |
|------------|-----------|----------|
| vdd, vss   | supply    | 1.08 V to 1.32 V |
| inp, inn   | input     | filter input, DC-coupled, common mode at vcm |
| outp, outn | output    | bandpass output, specified for a 50 fF load on each side (next IF stage) |
| vcm        | output    | common-mode reference for the driving stage, high impedance |
| ref        | input     | CMOS reference clock at the selected centre frequency |
| en         | input     | enable, high to run; low powers the IP down, while `iref` keeps sinking the reference current |
| range      | input     | 1 selects 21.4 MHz, 0 selects 10.7 MHz |
| iref       | input     | 10 uA reference current, sunk to vss |
| lock       | output    | CMOS lock indicator, high after one window of 256 ref cycles within one mclk count of 256 with neither V-to-I rail flag set |

A change of `range` while enabled restarts the start-up sequence, and the
reference must change with it.

## 2 Results

The circuit was redesigned from the core outwards. Every transconductor
instances one hand-written unit half (`gm_half` in `ip/gmc_core.spice`) with
its count as a width factor, Gq is one unit at a fraction of the unit
current, the tuning-current input and three quarters of every load follow
replicas of the unit's tail, the constant-gm bias is built from unit pair
devices with the unit's rppd, the V-to-I converter was sized for a floor of
0.43 of its current (F85), and the amplitude loop detects the master after
two resistor-loaded stages against a replica of the pair overdrive. Every
block is transistors on the schematic with estimated wire loads, and no
block is drawn. The design is not yet complete. The integrators'
common-mode loops are unstable (doc/failures.rst, F90), the amplitude loop
does not hold the master at every corner (F93), and at ff_cold the V-to-I
converter does not come down to the current that centres the slave (F95).
Most whole-IP rows are therefore not met and are listed in `signoff/pending`.

Unless a figure says otherwise it comes from one full sign-off run of commit
184ac3c (`signoff run -j 4 signoff/ifbpf.toml`, all four corners, both
ranges), and every figure is from the schematic. The `noise` figures come
from a rerun of that bench at every corner after its cell list was corrected
(commit after 184ac3c); the `im3` bench could not trim the master and printed
no figure. The run ended SIGNOFF FAIL because the pending list then
described the previous circuit; the list now holds every row it missed.

The following table lists the main figures at the typical corner.

| Figure | Unit | 21.4 MHz | 10.7 MHz | Limit | Run |
|--------|------|----------|----------|-------|-----|
| Lock time from enable | us | not locked | 5.47 | 8 at most | `lock`, tt |
| Slave centre error after lock | % | | 0.87 (10.794 MHz) | 2.5 at most | `lock`, tt |
| Slave Q after lock | | | 10.34 | 8.5 to 11.5 | `lock`, tt |
| Supply current, locked | mA | | 0.708 | 1.2 at most (21.4 MHz) | `lock`, tt |
| Tuning current at lock | uA | | 11.55 (0.93 of the constant-gm current) | | `lock`, tt |
| Master amplitude before the step, peak differential | mV | | 48.1 | | `lock`, tt |
| Master amplitude 1 us after the kick (kick at 1.96 us) | mV | 44.7 | 45.6 | | `lock`, tt |
| Tuning-loop phase margin | deg | 54.9 | 54.6 | 45 at least | `pll`, tt |
| Master-to-slave offset, 30 mismatch samples | % | 4 dead, -40.2 to -2.2 | mean -0.889, sigma 0.229 | -3 to 3 (3 sigma) | `offset`, tt |
| Bias-node and CMFB-output settling after enable | us | 1.34 | 1.32 | 1 at most | `startup`, tt |
| Output noise density at the slave's centre | nV/rtHz | 232.1 | 317.6 | 320 at most (own row) | `noise`, tt |
| Output noise in the 3 dB band | uV rms | 293.3 | 283.3 | 290 at most (own row) | `noise`, tt |
| Dynamic range, one 20 mV pp tone | dB | 27.6 | 28.0 | 27 at least (own row) | `noise`, tt |

The settling figure covers the bias nodes and the CMFB outputs only. The
integrators' common modes, which the `startup` bench does not read, settle
later.

The following table lists the lock run at every corner.

| Corner | 21.4 MHz | 10.7 MHz |
|--------|----------|----------|
| tt | master squegs and dies at 4.6 us, PLL at its ceiling; the slave's own common-mode oscillation moves its centre far from 21.4 MHz even at the control voltage that centres it by AC | locked, 5.47 us, 0.87%, Q 10.34 |
| ff_cold | not locked, because the converter's floor lies above the current that centres the slave, so no control voltage centres it | converter at its floor, above the current that centres the slave, so no control voltage centres it; the master runs at 13.5 MHz, its frequency at the floor |
| ss_cold | master does not start after the kick | master at 10.62 MHz, not locked |
| ss_hot | master does not start after the kick | master does not start after the kick |

The `core` bench runs the slave at the two span ends, ideal shares of 0.44
and 2.1 of each corner's constant-gm current, and reads its two-node
admittances with differential AC probes. The following table lists its figures at 21.4 MHz;
the excess phase of Gm2 and Gm3 stays at or below 0.40 degree everywhere.

| Corner | Centre, low and high end | Q, low and high end | Net parasitic damping, % of G | Gq, % of G | Pair overdrive, mV |
|--------|--------------------------|---------------------|-------------------------------|------------|--------------------|
| tt | 15.2, 28.2 MHz | 11.83, 8.19 | 8.0 to 11.2 | 0.46 to 1.10 | 112 to 252 |
| ss_cold | 11.7, 23.3 MHz | 14.31, 10.90 | 6.8 to 8.6 | 0.20 to 0.62 | 64 to 163 |
| ss_hot | 12.0, 23.0 MHz | 11.79, 7.94 | 8.0 to 11.5 | 0.47 to 1.17 | 130 to 304 |
| ff_cold | 19.6, 35.9 MHz | 12.45, 8.19 | 7.6 to 11.2 | 0.44 to 1.08 | 95 to 208 |

With these shares every corner's 21.4 MHz lies between the two ends, so
the constant-gm current tracks the core (RV12). The bench feeds the shares
from ideal sources in place of the converter, so it cannot show the
converter's floor, which at ff_cold lies above the current that centres the
slave in both ranges (F95). Q falls across the span because the pairs' own
output conductance grows with the tuning current, and Gq is only a small
part of the damping (RV2, RV7). The tail keeps 27 mV over saturation at the
ss_hot span top and the loads 92 mV to 97 mV at the high span end, against
100 mV (own rows). The output noise density runs from 221 nV/rtHz (ss_hot,
21.4 MHz) to 327 nV/rtHz (ss_hot, 10.7 MHz), and the dynamic range from
27.3 dB to 28.8 dB; the ss_cold, 10.7 MHz noise run stops on an operating
point.

The following table lists the controller's figures (`logic` and `flow`
benches, same run). The controller now kicks the master at 40 reference
edges at 21.4 MHz and 20 at 10.7 MHz (about 1.9 us after enable). The delay
was chosen for the core's common modes to settle, but their loops are
unstable (F90), so at tt they still ring at the kick.

| Figure | Value | Limit |
|--------|-------|-------|
| Logic bench failures (RTL and gate netlist) | 0 | 0 |
| Outputs unknown after reset | 0 | 0 |
| Worst setup slack, slow and fast corners, 5% derate | 19.50 ns | 0 at least |
| Worst hold slack, slow and fast corners, 5% derate | 0.097 ns | 0 at least |
| Route violations | 0 | 0 |

The flow's own `make lvs` fails as installed and is not run. Two planted
faults are caught in the same run: the Gray-encoder fault
(`tests/faults/gray_last_bit.patch`) by the logic bench, and Gm1's
degeneration on Gm2's half A (`tests/faults/gm2_degeneration.patch`) by the
core bench's excess-phase row.

### 2.1 Sign-off cost

The run of 184ac3c took 36.6 minutes of wall time with at most four runs at
once on an 8-core machine, and the tt, 10.7 MHz lock run 10.2 CPU-minutes.
The table below is from the earlier full run of d732a8a, the last one whose
cost was broken down by bench.

That run took 148.0 CPU-minutes and 37.3 minutes of wall time, with at
most four runs at once on an 8-core machine, within the budget of 200
CPU-minutes. Every deck prints the CPU time of its own ngspice process, and
every command bench that of the runs it made. The following table lists each
bench's share in that run.

| Bench | Runs | CPU-minutes | Settings that differ from the sign-off's |
|-------|------|-------------|-------------------------------------------|
| `lock` | 8 | 79.5 | reltol 3e-4; ngspice holds trtol at 1 while d_cosim is in |
| `offset` | 60 | 17.2 | trapezoidal rule, reltol 3e-3, 1.772 ns and 1.912 ns step limits, noopiter, AC at 100 points a decade |
| `im3` | 8 | 16.8 | noopiter; trim guided by the slave's AC centre (2 master runs at reltol 1e-3, 0.886 ns and 0.956 ns step limits); two-tone run at reltol 1e-3 and 0.934 ns over one 5 us beat period |
| `stability` | 8 | 11.9 | reltol 1e-3, noopiter, xtrtol 7; charge step on the master's peak |
| `pll` | 8 | 10.0 | noopiter; trim as in `im3`; oscillator gain from the trim's runs |
| `startup` | 8 | 7.0 | bias and masters as two decks, reltol 1e-3, noopiter |
| `core` | 8 | 1.9 | noopiter; AC at 400 points a decade |
| `flow` | 1 | 1.7 | |
| `noise` | 8 | 1.0 | noopiter; Sparse 1.3, because ngspice refuses `.noise` under KLU |
| `logic`, fault, unit tests, builds and the sign-off itself | | 1.0 | |

Runs that stop early (for example `pll` at ss_hot and ss_cold) are counted
with the CPU time they used. The CPU time of a run depends on how many runs
share the machine and on its other load: the first 1.5 us of the tt,
21.4 MHz lock run took 111 s alone, 103 s to 116 s as one of four and 126 s
to 159 s as one of eight (F71). Block runs of up to two other ngspice
processes shared the machine for the first few minutes of this run. The run
of 51af129, without the `noise` and `core` benches and with nothing else on
the machine, took 176.2 CPU-minutes and 45.4 minutes of wall time, and the
run of bff5b04,
with eight at once, 202.9 and 27.5; the Makefile therefore runs at most four
at once (JOBS). The eight lock runs took 79.5 to 111.7 CPU-minutes in
runs with equal figures. The lock bench holds its setting at ff_cold only as
it stands (doc/failures.rst, F54, F66, F67 and F70), and the slowest single
run (the lock run at ff_cold, 21.4 MHz) takes about 15 minutes, so two cores
need about 75 to 90 minutes of wall time for the whole run.

## 3 Use

The project needs the sign-off command `signoff`, with ngspice 45, Yosys,
Icarus Verilog, OpenROAD with the kit's OpenROAD-flow-scripts platform under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

The main job, the whole IP locking at the typical corner in the 21.4 MHz
range, is run with

    make lock

and the tests (the Python packages of `requirements.txt` installed, unit
tests of the measurement scripts and netlists, then `signoff run` on every
configuration in `signoff/`) with

    make test

`make lock CORNER=ss_hot RANGE=0` picks another corner and range, and
`make block DECK=benches/blocks/chargepump_match.sp CORNER=ss_cold` runs one
block bench outside sign-off. A deck with parameters takes them in PARAMS,
for example `make block DECK=benches/blocks/tunectrl.sp CORNER=tt
PARAMS="rngv=1 mclk_on=0"` for the sequencer's timeout at 21.4 MHz.

`make crossings` runs every block's shortest block bench at tt and at the
four corner crossings (`ss_cold_typ`, `ff_hot_low`, `ss_bcs`, `ff_wcs`),
at most JOBS runs at once, and writes the judged results to
`doc/crossings.rst`. It is not part of CI.

## 4 Files

The following table lists where the parts of the IP are.

| Path | Contents |
|------|----------|
| `ip/` | one SPICE subcircuit a block, the analog part `ifbpf_analog.spice` (every block but the controller) and the top level `ifbpf.spice`, which instances it and `tune_ctrl` |
| `rtl/tune_ctrl.sv` | start-up sequencer and lock detector, synthesised into `ip/tune_ctrl.spice` (kit cells) and `ip/tune_ctrl.v` (gate netlist) by `tools/synth_tune_ctrl.sh` |
| `benches/ifbpf_cosim.spice`, `benches/cosim/` | the whole-IP benches' top: `ifbpf_analog` with the controller's gate netlist in ngspice's d_cosim, a kit buffer on every bridge |
| `benches/` | sign-off benches (`lock`, `im3`, `offset`, `stability`, `pll`, `startup`, `noise`, `core`, `logic`), the harness and the shared stimuli (`stimulus.spice`); every deck prints its own CPU time (`cpu_seconds.sh`) |
| `benches/logic/` | Icarus testbenches of tune_ctrl around a behavioural model of the master and its loop |
| `benches/blocks/` | block benches, run with `tools/blocksim` |
| `flow/` | place and route of tune_ctrl over the kit's OpenROAD flow, timed at the slow and fast corners (`flow` bench) |
| `meas/` | measurement scripts of the benches, tested in `tests/` |
| `tests/faults/` | planted faults, each a deliberate test bug that the sign-off applies to a copy |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review findings and the design failure log |
