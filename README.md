# crux-shunt

crux-shunt is a capacitively coupled chopper instrumentation amplifier, a hard macro on SKY130, that
reads the drop across a milliohm shunt in a processor supply rail for on-die power telemetry. The
input capacitors block the shunt common mode of 0 to 5 V, so every active circuit runs from one 1.8 V
supply. A floating chopper of g5v0d10v5 switches, driven through capacitors, chops the input at
100 kHz. A bridge of MIM units sets the gain of 20, and a three-stage nested-Miller opamp, demodulated
after its first stage, integrates the error. An AC-coupled ripple-reduction loop cancels the
first-stage offset, and samples its integrator at mid half-period so that its own mismatch leaves no
offset. A small synthesised sequencer divides the 1.6 MHz clock and runs the wake-up sequence after
each power-down. The input chopper, the bridge and the input pair are drawn as one cell, `crux_front`,
whose extracted layout is simulated inside the whole amplifier. The design follows *Capacitively-Coupled Chopper Amplifiers* (Fan,
Makinwa, Huijsing), chapters 4 to 6.

## 1. Block diagram

The signal path and its control are shown below. Leaf ports are listed in `doc/blocks.rst`.

```
            +-------------------- crux_front (drawn) -----------+
 INP --10R--+                  cap_bridge                    crux_opamp
            |  +----------+   Cin 20u   vgp  +----------+ +------+ +--------+ +--------+
 shunt      +--| chop_hv  |---||------+--o--| ota_pair |-|stage1|-| CH_out |-|stage2, |-+-> OUTP
            |  |(floating)|---||---+  |     +----------+ +------+ +--------+ |out,CMFB| |
 INN --10R--+  +----------+        |  |  vgn      ^          ^              +--------+ +-> OUTN
                  ^ h1 h2 hr       |  +-pseudo_res (vref, reset, clamps)               |
                  |                +--||--Cfb 1u--+--CH_fb (chop_lv, reset to vcm)-----+
                  |                                 rrl (sampled hold) <--Cs-- OUTP/OUTN
            clk_drv <-- seq (CLK 1.6 MHz, PD)      bias <-- IBIAS (1 uA from outside)
```

## 2. Ports

The macro has the ports in the table below, in subcircuit order (`spice/crux_shunt.spice`).

| Port  | Direction | Level           | Function                                                   |
|-------|-----------|-----------------|------------------------------------------------------------|
| INP   | in        | -0.03 to 5.03 V | shunt high side, 10 ohm source                             |
| INN   | in        | -0.03 to 5.03 V | shunt low side, 10 ohm source, INP - INN within +-30 mV    |
| OUTP  | out       | VDD/2 +- 0.3 V  | differential output, 20 pF to VSS, VSS in power-down       |
| OUTN  | out       | VDD/2 +- 0.3 V  | differential output, 20 pF to VSS, VSS in power-down       |
| CLK   | in        | 0/VDD           | 1.6 MHz, must run while awake                              |
| PD    | in        | 0/VDD           | power-down, active high, asynchronous                      |
| READY | out       | 0/VDD           | high once the output has settled after PD is released      |
| IBIAS | in        | up to VDD       | 1 uA sourced into the pin while awake, open in power-down  |
| VDD   | supply    | 1.62 to 1.98 V  | single supply                                              |
| VSS   | supply    | 0 V             | ground and substrate                                       |

## 3. Results

The table below gives the worst figure of each row at each corner (tt at 1.8 V and 27 C, ss_cold at
1.62 V and 0 C, ff_hot at 1.98 V and 100 C). Every figure comes from the `.ci/run` sign-off run of
commit 98c46ca on a clean clone (`signoff run signoff/crux_shunt.toml`), from the bench named in the
last column. In every transient bench the drawn core `crux_front` is its extracted layout (the project's
own extraction, which keeps the kit's vpp capacitors) and the rest of the amplifier is schematic; `loop`,
`noise` and `gm1` use the schematic leaves of the front end, because they bias its inner nets or meet
the kit's negative-noise trap. `dc` and `cmrr` co-simulate the synthesised sequencer in Icarus through
`d_cosim`, so ideal XSPICE bridges stand between the logic and `clk_drv` in those two benches only;
`typ` and `wake` simulate its kit cells as transistors. Rows with mismatch take the worst of 5
fixed-seed samples, and `dc` the worst of the common modes 0, 2.5 and 5 V. The noise is an estimate
from `.noise` on the unchopped loop held in phase 1, with the on-resistance noise of the input switches
added, because ngspice has no periodic noise analysis.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Step gain, 20 mV step at 2.5 V (function) | 19.9 to 20.1 V/V | 19.99 | 19.98 | 20.00 | `typ` |
| Input offset, worst of 3 common modes x 5 samples | <= 50 uV | 3.14 | 3.57 | 3.18 | `dc` |
| Gain error, worst of 3 common modes x 5 samples | <= 0.5 % | 0.106 | 0.181 | 0.078 | `dc` |
| CMRR, 0 to 5 V, worst of 5 samples | >= 100 dB | 185.5 | 175.4 | 178.3 | `cmrr` |
| Input noise, 80 to 120 kHz (estimate from .noise) | <= 60 nV/rtHz | 31.6 | 29.9 | 35.7 | `noise` |
| Wake-up to 0.1 % of full scale, worst of 0 and 5 V | <= 100 us | 50.5 | 50.5 | 53.5 | `wake` |
| Settling error at READY, input-referred | <= 30 uV | 0.07 | 0.14 | 0.007 | `wake` |
| Phase margin, differential loop | >= 55 deg | 87.3 | 87.2 | 86.9 | `loop` |
| Phase margin, output CM loop | >= 55 deg | 67.6 | 69.1 | 65.8 | `loop` |
| Phase margin, first-stage CM loop | >= 55 deg | 96.6 | 95.4 | 98.4 | `loop` |
| Supply current, awake | <= 70 uA (tt) | 56.6 | - | - | `wake` |
| Supply current, power-down, CLK running | <= 200 nA | 0.26 | 0.22 | 1.72 | `wake` |
| Output ripple, 100 and 200 kHz pattern, peak (stretch) | <= 2 mV | 1.79 | **2.05** | 1.66 | `dc` |
| First-stage Gm1 over vref +- 0.15 V (own row) | >= 170 uS | 204.5 | 179.0 | 187.9 | `gm1` |
| RRL time constant (own row) | <= 16 us | 11.5 | 13.5 | 10.6 | `rrl` |
| RRL damping, spread of envelope time constants (own row) | <= 25 % | 10.6 | 12.5 | 12.5 | `rrl` |
| RRL output headroom after full-scale steps (own row) | >= 0 mV | 143 | 134 | 153 | `rrl` |
| Held switch margin, loop / noise (own rows) | >= 0 mV | 357 / 389 | 128 / 159 | 463 / 492 | `loop`, `noise` |

The CMRR is read as the shift of the input-referred output between wakes at 0 and 5 V; a shift below
1 nV reads as 194 dB. The ripple row is a stretch row and gates nothing.

The drawn core is judged in `signoff/crux_front.toml` on its extracted layout. DRC has no error, and the
row `front_offset` reads 4.7 to 5.3 uV at tt (15 runs, limit 50 uV). LVS cannot match, because
signoff's flat extraction drops the kit's vpp capacitor cells, and stays open with a `tool:` reason, as
does the planted layout fault that only LVS could catch (`signoff/pending`). Not built yet: the
real-number model (gain agreement and INL), the sequencer's own bench and OpenROAD flow, and the
common-mode range detector. `signoff/pending` lists them. Longer sweeps are recorded in
`doc/sweeps.rst` (30 further mismatch draws of `dc`, the corner crossings).

## 4. Use

A fresh machine needs two commands. `make typ` netlists the leaves, synthesises the sequencer and
simulates the whole amplifier at the typical corner with a 20 mV step on a 2.5 V common mode, and
prints the step gain. `make test` builds everything from source, runs the Tcl tests, runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

```
make typ
make test
```

`make wake` prints the wake-up time, and `make sim BENCH=dc CORNER=ss_cold` runs any bench at one
corner. `make layout` draws the core `crux_front` in Magic, extracts it and prints its clock couplings
to vgp and vgn; `signoff run signoff/crux_front.toml` checks it with netgen. `make model` runs the model
bench at tt and writes the model's one-second output record and its spectrum (`doc/model_record.rst`).
`make seq_tb` runs the sequencer's self-checking testbench and reset test in Icarus, and `make seq_flow`
takes the sequencer through the stock OpenROAD flow for sky130hd at the slow and fast Liberty corners.

Longer runs are make targets whose results are recorded in `doc/`, failures too. `make mc` runs `dc` at
tt and 2.5 V for 30 further mismatch draws, `make crossings` runs each block's shortest bench at the
corners between the locked ones (`bench/crossings.toml`), and `make modes` runs the mode changes
(`doc/modes.rst`). `make plots` draws the datasheet's curves with gnuplot, and `make datasheet
RUN=name` writes the datasheet's row table from the figures of a sign-off run.

The project needs the tools of the machine image: xschem, ngspice, Icarus Verilog, Yosys with
`read_slang`, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, KLayout, Magic, netgen, Tcl with
tcllib, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command; gnuplot only for the
curves. `signoff run` judges every row of `signoff/crux_shunt.limits.toml` at every corner and prints
one verdict as its last line. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, which is the list of what is not met yet.

## 5. Files

The sources are laid out as shown in the table below.

| Folder       | Contents                                                        |
|--------------|-----------------------------------------------------------------|
| `xschem/`    | leaf schematics and symbols                                     |
| `spice/`     | the hand-written levels `crux_opamp` and `crux_shunt`           |
| `rtl/`       | the sequencer and its testbenches in SystemVerilog              |
| `model/`     | the real-number model of the amplifier in SystemVerilog         |
| `flow/`      | the OpenROAD flow settings of the sequencer                     |
| `bench/`     | the sign-off benches, and block testbenches in `bench/blocks/`  |
| `scripts/`   | synthesis, the netlist converter, the bench measurements, and the layout, extraction and coupling scripts of `crux_front` |
| `signoff/`   | the sign-off configuration, the locked limits and `pending`     |
| `tests/`     | Tcl tests, with own inputs in `tests/cases/`                    |
| `doc/`       | the datasheet, block ports, the review table, design notes, CPU time, the sweep, model and mode records, curves and the layout picture |
