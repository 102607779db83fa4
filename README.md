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

The `.ci/run` of commit 0abf92b on a clean clone with an empty HOME passed in 90 minutes of wall time
on this 8-core machine (588 minutes of user CPU), and both configurations ended SIGNOFF PASS, with
every locked and own row met at every corner and sample but the stretch row `ripple` (2.115 mV at
ss_cold), and the three planted faults of `crux_shunt` and the layout fault of `crux_front` caught.
`crux_front` had zero DRC errors, an LVS match and `front_offset` 1.07 to 1.86 uV over tt, ss_cold and
ff_hot (extracted layout). The datasheet, `doc/datasheet.rst` section 5, gives the worst figure of every row at each corner from
that run, with its source. The earlier `.ci/run` of commit ca28248, on a faster machine, passed in
44 minutes of wall time with both configurations at SIGNOFF PASS, on the circuit before the parked HV
lines with wake priming, the missing-clock detector and the restart stretch in `clk_drv` and the output
window in `cm_det` were added.
In `dc`, `cmrr`, `cm_step` and `typ` the sequencer is co-simulated in Icarus through ideal XSPICE
bridges; `wake` simulates its kit cells as transistors at every corner and both common modes. The open design items are in `signoff/pending`.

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
