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
   cgm_bias (rppd as the degeneration) -> v2i (0.55 to 1.9 of icgm, from vctl) -> itune, icp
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
schematic, with estimated wire loads, and no block is drawn yet. The whole-IP
benches run the sequencer's gate netlist in ngspice's d_cosim (Icarus), with
a kit buffer on every bridge; the PFD stays at transistor level, and tune_ctrl
at transistor level keeps its own block benches. The figures below come from
one full sign-off run (`.ci/run` in a clean clone with an empty HOME, commit
d56d5b3, all four corners, both ranges). All are from the schematic.
`signoff/pending` lists each row that is not met yet, with its reason.

The following table lists the main figures at the typical corner.

| Figure | 21.4 MHz | 10.7 MHz | Limit | Run |
|--------|----------|----------|-------|-----|
| Lock time from enable | 3.03 us | 4.11 us | 8 us | `lock`, tt |
| Slave centre frequency after lock | 21.577 MHz (0.83% high) | 10.784 MHz (0.78% high) | 2.5% | `lock`, tt |
| Slave Q after lock | 9.55 | 9.40 | 8.5 to 11.5 | `lock`, tt |
| Supply current, locked | 0.494 mA | 0.367 mA | 1.2 mA (21.4 MHz) | `lock`, tt |
| Tuning current at lock | 11.81 uA (1.25 of the constant-gm current) | 11.30 uA (1.20) | 0.55 to 1.9 | `lock`, tt |
| IM3, two tones 200 kHz apart, 20 mV pp each | -46.3 dBc | -45.1 dBc | -40 dBc | `im3`, tt |
| Tuning-loop phase margin | 55.3 deg at 923 kHz | 55.2 deg at 464 kHz | 45 deg | `pll`, tt |
| Common-mode loop phase margins | 64 deg to 110 deg | 51 deg to 73 deg | 45 deg | `stability`, tt |
| Amplitude loop margin (envelope overshoot), low and high span end | 9.2 deg, 8.9 deg | 17.5 deg, 28.7 deg | 45 deg | `stability`, tt |
| Master from a 64 uV seed to 90% amplitude, low and high span end | 0.64 us, 0.38 us | 1.31 us, 0.71 us | 2 us | `startup`, tt |
| Bias settling after enable | 1.06 us | 1.16 us | 1 us | `startup`, tt |

Every lock run now runs to its end. At ff_cold the IP locks in both ranges
(centre 1.26% and 0.94% high, Q 11.74 and 11.36, lock in 6.82 us and
9.13 us). At ss_hot and ss_cold it does not lock: the tuning current stops at
the V-to-I ceiling, 2.02 of the constant-gm current, with the master at
20.19 MHz and 10.33 MHz (ss_hot) and 21.17 MHz and 10.67 MHz (ss_cold), because
the constant-gm current does not track the core. The tt lock points sit 127%
and 117% above the span floor and 52% and 59% below the ceiling, the ff_cold
ones 21% and 17% above the floor.

The trim search of the `im3` and `pll` benches and the `offset` bench still
read the master's frequency by rounding a count of periods to the nominal
frequency, which reads a master 30% off as nearly on frequency. Their figures
away from tt are therefore not a measurement of the circuit: the trim search
returns 9.6 uA to 10.9 uA at every corner, although the lock runs need more
than 19 uA at ss_hot. In this run IM3 ranges from -67.2 dBc to -38.3 dBc
(ss_cold, 10.7 MHz), the tuning-loop margin from 31.1 deg to 56.8 deg, the
charge pump's up and down currents agree within -0.87% to +1.50%, and the
offset bench reads +4.4% (sigma 0.58%) at 10.7 MHz and +8.4% (sigma 2.1%) at
21.4 MHz, with a dead master in 5 of 30 samples in each range.

A lock run takes 24.0 CPU-minutes at tt, 21.4 MHz, 12.7 at tt, 10.7 MHz and
9.9 at ss_hot, 10.7 MHz (user time of one thread, `signoff sim
signoff/ifbpf.toml lock --corner C --at range=R -j 1` on the same netlist).
With tune_ctrl at transistor level the tt, 10.7 MHz run took 37 CPU-minutes
and the tt, 21.4 MHz run 60 (doc/failures.rst, F45). The full sign-off run
took 63.5 minutes of wall time on 8 cores (403 CPU-minutes).

## 3 Use

The project needs the sign-off command `signoff`, with ngspice 45, Yosys,
Icarus Verilog, OpenROAD with the kit's OpenROAD-flow-scripts platform under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

The main job, the whole IP locking at the typical corner in the 21.4 MHz
range, is run with

    make lock

and the tests (unit tests of the measurement scripts, then `signoff run` on
every configuration in `signoff/`) with

    make test

`make lock CORNER=ss_hot RANGE=0` picks another corner and range, and
`make block DECK=benches/blocks/chargepump_match.sp CORNER=ss_cold` runs one
block bench outside sign-off.

## 4 Files

The following table lists where the parts of the IP are.

| Path | Contents |
|------|----------|
| `ip/` | one SPICE subcircuit a block, and the top level `ifbpf.spice` |
| `rtl/tune_ctrl.sv` | start-up sequencer and lock detector, synthesised into `ip/tune_ctrl.spice` (kit cells) and `ip/tune_ctrl.v` (gate netlist) by `tools/synth_tune_ctrl.sh` |
| `ip/tune_ctrl_cosim.*` | the gate netlist in ngspice's d_cosim, with a kit buffer on every bridge; the whole-IP benches use it |
| `benches/` | sign-off benches (`lock`, `im3`, `offset`, `stability`, `pll`, `startup`, `logic`), the harness and the shared stimuli (`stimulus.spice`) |
| `benches/logic/` | Icarus testbenches of tune_ctrl around a behavioural model of the master and its loop |
| `benches/blocks/` | block benches, run with `tools/blocksim` |
| `flow/` | place and route of tune_ctrl over the kit's OpenROAD flow, timed at the slow and fast corners (`flow` bench) |
| `meas/` | measurement scripts of the benches, tested in `tests/` |
| `tests/faults/` | planted faults, each a deliberate test bug that the sign-off applies to a copy |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review findings and the design failure log |
