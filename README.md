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
   bias (iref, vcm, vpre, range buffers)   tune_ctrl: en, range, ref, mclk -> pfdrst, pre, kick
```

## 1 Results

This is the first whole circuit: every block is transistors on the schematic,
with estimated wire loads, and no block is drawn yet. The figures below come
from the full sign-off run (`make test` in a clean clone, all four corners,
both ranges). All are from the schematic. `signoff/pending` lists each row that is not met yet, with
its reason.

The following table lists the main figures at the typical corner.

| Figure | 21.4 MHz | 10.7 MHz | Run |
|--------|----------|----------|-----|
| Lock time from enable | 2.98 us | no figure | `lock`, tt |
| Slave centre frequency after lock | 21.578 MHz (0.83% high) | no figure | `lock`, tt |
| Slave Q after lock | 9.55 | no figure | `lock`, tt |
| Supply current, locked | 0.630 mA | - | `lock`, tt |
| Tuning current at lock | 11.86 uA (1.26 of the constant-gm current) | - | `lock`, tt |
| IM3, two tones 200 kHz apart, 20 mV pp each | -46.3 dBc | see below | `im3`, tt |
| Tuning-loop phase margin | 55.3 deg at 921 kHz | 55.2 deg at 464 kHz | `pll`, tt |
| Common-mode loop phase margins | 64 deg to 110 deg | 51 deg to 73 deg | `stability`, tt |
| Amplitude loop margin (envelope overshoot) | 9.0 deg, 9.3 deg | 28 deg, 18 deg | `stability`, tt |
| Master from a 64 uV seed to 90% amplitude | 0.65 us, 0.38 us | 1.31 us, 0.71 us | `startup`, tt, low and high span end |
| Bias settling after enable | 0.36 us | 1.16 us | `startup`, tt |

The 10.7 MHz lock run at tt stopped in ngspice at 1.59 us (doc/failures.rst,
F39), so that range has no lock figure yet. Over all corners, IM3 runs from
-66.8 dBc to -38.3 dBc (ss_cold, 10.7 MHz), the tuning-loop margin from
31.1 deg (ss_cold, 10.7 MHz) to 56.8 deg, and the charge pump's up and down
currents at the lock point agree within -0.84% to +1.51%.

The 21.4 MHz lock run at tt took about 44 CPU-minutes on one thread for its
12 us (read from the process table during the full run). No lock run at
ss_hot, 10.7 MHz has completed yet, so its CPU time is not known; the one in
the full run stopped at 4.90 us. The full sign-off run took 40.2 minutes of
wall time on 8 cores (280 CPU-minutes).

## 2 Use

The project needs the sign-off command `signoff`, with ngspice 45, Yosys and
Icarus Verilog, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last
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

## 3 Files

The following table lists where the parts of the IP are.

| Path | Contents |
|------|----------|
| `ip/` | one SPICE subcircuit a block, and the top level `ifbpf.spice` |
| `rtl/tune_ctrl.sv` | start-up sequencer, synthesised into `ip/tune_ctrl.spice` (kit cells) and `ip/tune_ctrl.v` (gate netlist) |
| `ip/tune_ctrl_cosim.*` | the gate netlist in ngspice's d_cosim, with a kit buffer on every bridge; the whole-IP benches use it |
| `benches/` | sign-off benches (`lock`, `im3`, `offset`, `stability`, `pll`, `startup`) |
| `benches/blocks/` | block benches, run with `tools/blocksim` |
| `meas/` | measurement scripts of the benches, tested in `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review findings and the design failure log |
