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
   cgm_bias (unit pair devices, unit rppd) -> v2i (0.44 to 2.1 of icgm, from vctl) -> itune, icp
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
| en         | input     | enable, high to run; low draws below 1 uA |
| range      | input     | 1 selects 21.4 MHz, 0 selects 10.7 MHz |
| iref       | input     | 10 uA reference current, sunk to vss |
| lock       | output    | CMOS lock indicator, high after one window of 256 ref cycles within one mclk count of 256 with neither V-to-I rail flag set |

A change of `range` while enabled restarts the start-up sequence, and the
reference must change with it.

## 2 Results

This is the first whole circuit: every analog block is transistors on the
schematic, with estimated wire loads, and no block is drawn yet. The top cell
`ifbpf` instances the analog part `ifbpf_analog` and the controller
`tune_ctrl` of kit cells. The whole-IP benches build their own top
(`benches/ifbpf_cosim.spice`) from `ifbpf_analog` and the controller's gate
netlist in ngspice's d_cosim (Icarus), with a kit buffer on every bridge; the
PFD stays at transistor level, and tune_ctrl at transistor level keeps its
own block bench. Unless a figure says otherwise, it comes from one full
sign-off run (`.ci/run` in a clean clone with an empty HOME, commit d732a8a,
all four corners, both ranges), and all figures are from the schematic. The
run ended SIGNOFF OPEN, and `signoff/pending` lists each row that is not met,
with its reason.

The following table lists the main figures at the typical corner.

| Figure | Unit | 21.4 MHz | 10.7 MHz | Limit | Run |
|--------|------|----------|----------|-------|-----|
| Lock time from enable | us | 3.03 | 4.11 | 8 at most | `lock`, tt |
| Slave centre error after lock | % | 0.82 (21.576 MHz) | 0.78 (10.783 MHz) | 2.5 at most | `lock`, tt |
| Slave Q after lock | | 9.54 | 9.41 | 8.5 to 11.5 | `lock`, tt |
| Supply current, locked | mA | 0.495 | 0.367 | 1.2 at most (21.4 MHz) | `lock`, tt |
| Tuning current at lock | uA | 11.85 (1.25 of the constant-gm current) | 11.30 (1.20) | 0.55 to 1.9 of it | `lock`, tt |
| Master amplitude at lock, peak differential | mV | 39.9 | 38.3 | | `lock`, tt |
| IM3, two tones 200 kHz apart, 20 mV pp each | dBc | -42.9 | -42.8 | -40 at most | `im3`, tt |
| Tuning-loop phase margin | deg | 55.3 at 915 kHz | 55.2 at 463 kHz | 45 at least | `pll`, tt |
| Common-mode loop phase margins | deg | 63.8 to 107.2 | 51.1 to 72.2 | 45 at least | `stability`, tt |
| Amplitude loop margin, low and high span end | deg | 16.8, 10.0 | 16.4, 12.6 | 45 at least | `stability`, tt |
| Master from a 64 uV seed to 90% amplitude, low and high span end | us | 0.67, 0.41 | 1.35, 0.77 | 2 at most | `startup`, tt |
| Bias settling after enable | us | 1.06 | 1.17 | 1 at most | `startup`, tt |
| Master-to-slave offset, nominal circuit | % | -0.93 | -0.60 | -3 to 3 (3 sigma) | `offset`, tt, no mismatch |
| Master amplitude 1 us after the controller's kick (kick at 0.656 us) | mV | 73.2 | 54.6 | | `lock`, tt |
| Output noise density at the slave's centre | nV/rtHz | 207.3 | 289.5 | 320 at most (own row) | `noise`, tt |
| Output noise in the 3 dB band | uV rms | 275.7 | 274.5 | 290 at most (own row) | `noise`, tt |
| Dynamic range, one 20 mV pp tone over the in-band noise | dB | 28.2 | 28.2 | 27 at least (own row) | `noise`, tt |
| Excess phase of Gm2 or Gm3, worse span end | deg | 0.94 | 0.48 | 0.5 at most (own row) | `core`, tt |
| Gm2 tail, pair and load margins, worse span end | mV | 425, 183, 91 | 425, 183, 91 | 100 at least (own rows) | `core`, tt |
| CPU time of the lock run, one thread | min | 12.5 | 8.1 | 10 | `lock`, tt |

The frequencies are counted from zero crossings. The slave's centre is taken
where the phase of its response passes through zero in the lock bench's
ring-down, and where the imaginary part of the inverse response does in the
offset bench (`meas/frequency.py`). The forced-current benches run at 0.44
and 2.1 of each corner's own constant-gm current, and the `im3` and `pll`
benches at the current that the trim search finds for the reference, each
printed with the frequency counted there (11.89 uA and 21.400 MHz at tt,
21.4 MHz). The nominal offsets come from
`signoff sim signoff/ifbpf.toml offset --corner tt --at range=R --samples 0`
on the same benches. They carry the gear integration's phase lag of the
master, which reads it 0.40% slow at 21.4 MHz and 0.12% slow at 10.7 MHz
(doc/failures.rst, F59); the bench integrates the master by the trapezoidal
rule at twice gear's step, which keeps that lag (F69). The 30-sample mismatch run has a dead master in 5
samples in each range, so the row is not measured, and the 25 live samples
give -1.10% (sigma 0.43%) at 21.4 MHz and -0.81% (sigma 0.54%) at 10.7 MHz.

The amplitude-loop margin is read from the envelope after a charge step that
now lands on the master's first positive peak after 4 us. At a fixed time
the step met the master at whatever phase the integration left it in, and
the margin followed that phase (F60), so every amplitude-loop figure differs
from the earlier runs.

The following table lists the lock run at every corner. Every run reached the
end of its record with no unknown at a bridge. A run that does not lock has
its master frequency read at the end of the record, and its tuning current
and master amplitude are not printed.

| Corner | Range | Locked | Tuning current | Of the constant-gm current | Lock time | Centre error | Q | Master amplitude | CPU time |
|--------|-------|--------|----------------|-----------------------------|-----------|--------------|---|------------------|----------|
| tt | 21.4 MHz | yes | 11.85 uA | 1.25 | 3.03 us | 0.82% | 9.54 | 39.9 mV | 12.5 min |
| tt | 10.7 MHz | yes | 11.30 uA | 1.20 | 4.11 us | 0.78% | 9.41 | 38.3 mV | 8.1 min |
| ff_cold | 21.4 MHz | yes | 5.96 uA | 0.67 | 6.77 us | 1.29% | 11.74 | 33.5 mV | 14.5 min |
| ff_cold | 10.7 MHz | yes | 5.74 uA | 0.65 | 7.48 us | 0.91% | 11.39 | 26.4 mV | 9.3 min |
| ss_cold | 21.4 MHz | no, 21.04 MHz | | | | | | | 11.9 min |
| ss_cold | 10.7 MHz | no, 10.66 MHz | | | | | | | 7.3 min |
| ss_hot | 21.4 MHz | no, 20.18 MHz | | | | | | | 10.3 min |
| ss_hot | 10.7 MHz | no, 10.33 MHz | | | | | | | 5.7 min |

At ss_hot and ss_cold the lock point lies above the V-to-I ceiling, because
the constant-gm current does not track the core: the trim search puts it at
21.1 uA to 22.5 uA at ss_hot and 11.8 uA to 12.2 uA at ss_cold, where the
converter stops at 19.2 uA and 11.4 uA. The ff_cold lock points sit 17% and
22% above the span floor, and Q there is 11.4 to 11.7. The ff_cold, 10.7 MHz
lock time is not a settled figure, because the tuning current still rings at
the end of the record (F51). The controller kicks the master at 0.656 us at
every corner, before the bias has settled. One microsecond later the master
holds 54.6 mV to 73.2 mV at tt and 37.3 mV and 54.1 mV at ff_cold, but under
0.002 mV at ss_hot and ss_cold in both ranges: there the kick does not start
it (RV6, RV16). The master amplitude is the peak over the
microsecond before the input steps. The CPU time is the user and system time
of each run's ngspice process (F57 explains why the earlier figures, read
from ngspice's analysis time, were higher), with the lock bench at reltol
3e-4 (F54).

IM3 at the counted trim current runs from -54.6 dBc (ss_hot, 21.4 MHz) to -30.1 dBc
(ff_cold, 21.4 MHz). At 10.7 MHz it reads 0.43 dB to 0.64 dB higher than in
earlier runs, because the im3 bench's time step there was too long for IM3 to
converge (F68). The tuning-loop margin from 43.2 deg (ff_cold,
10.7 MHz) to 55.3 deg; at ss_hot and ss_cold the `pll` bench finds no
control voltage for the trimmed current. The amplitude loop misses its margin
at every corner (6.4 deg to 24.1 deg where it settles, and 70.4 deg at the
ss_cold, 10.7 MHz low span end), and it is unstable at the ss_cold, 21.4 MHz
low span end. The bias settles in 0.86 us to 1.79 us where it is measured;
at ff_cold, 21.4 MHz its 0.96 us is set by a ripple of the squarer's bias
(ibs) that touches the 1% band, and at ss_hot and ss_cold, 21.4 MHz a bias
node still moves at the end of the record.

The `noise` bench runs `.noise` on the slave at the tuning current that
centres it (from an AC sweep against current) and integrates the output
noise over its 3 dB band. The output noise density at the centre runs from
200 nV/rtHz (ss_hot, 21.4 MHz) to 314 nV/rtHz (ss_cold, 10.7 MHz), the
in-band noise from 257 uV to 289 uV rms, and the dynamic range for one
20 mV pp tone from 27.8 dB (ss_hot, 10.7 MHz) to 28.8 dB. The own noise rows
are bounded by these first-circuit figures, so the redesign must keep or
lower them. The kit's rppd resistors carry 13% of the output noise power at
tt, 21.4 MHz, and the PMOS loads of Gm2 and Gm3 about half.

The `core` bench runs the slave at both span ends and reads its two-node
admittances with differential AC probes. At every corner the net parasitic
damping lies between 6.9% and 11.6% of G, while Gq is only 1.3% to 1.7% of
G at 21.4 MHz and 0.2% to 0.3% at 10.7 MHz, so Q comes from parasitics
(RV2, RV7). The excess phase of Gm2 and Gm3 exceeds 0.5 degree at the high
span end in five of eight corner and range runs (1.08 degrees at ff_cold,
21.4 MHz), and the loads keep only 87 mV to 91 mV at the high span end at tt
and ff_cold. The Gm2 pair runs at gm/Id 31 with 6 mV of overdrive at the
ss_cold low span end and at 98 mV at the ss_hot high span end.

The following table lists the controller's figures (`logic` and `flow`
benches, same run).

| Figure | Value | Limit |
|--------|-------|-------|
| Logic bench failures (RTL and gate netlist) | 0 | 0 |
| Outputs unknown after reset | 0 | 0 |
| Worst setup slack, slow and fast corners, 5% derate | 19.52 ns | 0 at least |
| Worst hold slack, slow and fast corners, 5% derate | 0.105 ns | 0 at least |
| Route violations | 0 | 0 |

The flow's own `make lvs` fails as installed and is not run. The planted
Gray-encoder fault (`tests/faults/gray_last_bit.patch`) is caught by the logic
bench.

### 2.1 Sign-off cost

The full run took 148.0 CPU-minutes and 37.3 minutes of wall time, with at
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
