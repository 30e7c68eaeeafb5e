# indoorlinkpa

indoorlinkpa is a 2.4 GHz class-E power amplifier hard macro on SKY130 for the constant-envelope transmitter of a wearable health patch. It delivers about 8 dBm into 50 ohm at a drain efficiency near 45 % at typical, powers down between packets to a leakage of about a microampere, and is back within 1 dB of full output within 25 ns of enable.

A tapered inverter chain switches a cascoded switch (a thin nfet_01v8 below a common-gate nfet_g5v0d10v5 whose gate, vcas, is held at the supply). The switch drives a lumped class-E load whose second harmonic alone is terminated at the drain: a choke, a series resonator, a trap in series with the load and an L-section from 100 ohm down to 50 ohm. The switch's own output capacitance is the class-E shunt, and a 3-bit MIM bank trims it. The trim code of each corner is chosen by a trim search that reads block simulations of the core and the network.

```
             vdd                              vdd_pa
              |                                 |
 rf_in --+--[pa_predrv]--drv--[pa_core]--drain--+--[pa_net]-- rf_out (50 ohm)
 en -----+      |                 |  |    |
              en|          trim[2:0] |  vcas
                +--------[pa_bias]---+
```

| Block | File | Contents |
|---|---|---|
| pa_predrv | spice/pa_predrv.spice | enable gating, switch on-time limit, tapered inverter chain |
| pa_core | spice/pa_core.spice, pa_drvout.spice, pa_switch.spice, pa_trim.spice | final inverter, bottom switch and cascode, 3-bit shunt trim bank |
| pa_bias | spice/pa_bias.spice | switched stability resistor and decoupling that set vcas |
| pa_net | spice/pa_net.spice, spice/coil.spice | choke, series resonator, trap, L-section; lumped coils with Q = 15 |
| pa_top | spice/pa_top.spice | the macro |

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 2.4 GHz drive at CMOS levels |
| en | input | high runs the amplifier; low holds the bottom switch on and pulls vcas to 0 |
| trim0, trim1, trim2 | input | shunt trim code, trim2 is the most significant bit |
| rf_out | output | 50 ohm load, DC at 0 V |
| vdd_pa | supply | drain supply through the choke |
| vdd | supply | driver, bias and trim supply |
| vss | ground | |

## Results

RESULTS_TABLE

## Use

Set-up on a fresh machine (Python packages from requirements.txt; ngspice 45, the SKY130 kit under PDK_ROOT and `signoff` are expected on the machine):

    make setup

Run the amplifier at the typical corner and print its figures:

    make amp

Run the tests (pytest, then `signoff run` on every configuration in signoff/, then the pending list):

    make test

`signoff` is the sign-off tool that this project needs. Only SIGNOFF PASS, its last line, is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file |
| bench/ | the off deck, the block decks of the trim search and the command benches amp, wake, osc and stress |
| model/ | trim search, class-E estimate, measurements, device headroom, ngspice runner |
| signoff/ | configuration, copies of the locked limits, pending list |
| tests/ | pytest; tests/cases holds inputs written here |
| doc/ | design review, design notes |
