# crux-shunt

crux-shunt is a capacitively coupled chopper instrumentation amplifier, a hard macro on SKY130, that
reads the drop across a milliohm shunt in a processor supply rail for on-die power telemetry. The
input capacitors block the shunt common mode of 0 to 5 V, so every active circuit runs from one 1.8 V
supply. A floating chopper of g5v0d10v5 switches, driven through capacitors, chops the input at
100 kHz. A bridge of MIM units sets the gain of 20, and a three-stage nested-Miller opamp, demodulated
after its first stage, integrates the error. An AC-coupled ripple-reduction loop cancels the
first-stage offset. A small synthesised sequencer divides the 1.6 MHz clock and runs the wake-up
sequence after each power-down. The design follows *Capacitively-Coupled Chopper Amplifiers* (Fan,
Makinwa, Huijsing), chapters 4 to 6.

## 1. Block diagram

The signal path and its control are shown below. Leaf ports are listed in `doc/blocks.rst`.

```
 INP --10R--+                  cap_bridge                    crux_opamp
            |  +----------+   Cin 20u   vgp  +----------+ +------+ +--------+ +--------+
 shunt      +--| chop_hv  |---||------+--o--| ota_pair |-|stage1|-| CH_out |-|stage2, |-+-> OUTP
            |  |(floating)|---||---+  |     +----------+ +------+ +--------+ |out,CMFB| |
 INN --10R--+  +----------+        |  |  vgn      ^          ^              +--------+ +-> OUTN
                  ^ h1 h2 hr       |  +-pseudo_res (vref, reset, clamps)               |
                  |                +--||--Cfb 1u--+--CH_fb (chop_lv, reset to vcm)-----+
                  |                                         rrl <--Cs-- OUTP/OUTN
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

RESULTS_TABLE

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
corner.

The project needs the tools of the machine image: xschem, ngspice, Yosys with `read_slang`, Tcl with
tcllib, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` judges
every row of `signoff/crux_shunt.limits.toml` at every corner and prints one verdict as its last line.
Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is the list of what is not met yet.

## 5. Files

The sources are laid out as shown in the table below.

| Folder       | Contents                                                        |
|--------------|-----------------------------------------------------------------|
| `xschem/`    | leaf schematics and symbols                                     |
| `spice/`     | the hand-written levels `crux_opamp` and `crux_shunt`           |
| `rtl/`       | the sequencer in SystemVerilog                                  |
| `bench/`     | the sign-off benches, and block testbenches in `bench/blocks/`  |
| `scripts/`   | synthesis, the netlist converter and the bench measurements     |
| `signoff/`   | the sign-off configuration, the locked limits and `pending`     |
| `tests/`     | Tcl tests, with own inputs in `tests/cases/`                    |
| `doc/`       | block ports, the review table, design notes and CPU time        |
