# anotank-pll

anotank-pll is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It is the forwarded-clock source
on the transmit side of a die-to-die link: it multiplies a 245 to 255 MHz reference by 16 to give 3.92 to
4.08 GHz into 200 fF, with a 4 MHz loop bandwidth. The oscillator is a wideband LC core with a 4-bit
band-switched MIM bank, a cross-coupled pair split into binary legs that follow the band code, and a
varactor split into AC-coupled slices at stepped biases so that its gain stays even across the control
window.

```
 REF -> refbuf -+------------> pfd --UP/DN--> cp ---+-- VCTRL --> vco_core <-> coil (pi model)
                |               ^          ^ T[3:0] +- lpf        ^ B[3:0]    |
                +-> div4 -> CLK |          |        +- vforce     |           +-> outbuf -> CLKOUT
                                +--- div16 (div2_cml, cml2cmos, three tspc_div2) <-+
                                     FB --> div4 --> PRE
```

The band, trim, force select and pump enable pins are driven by the control logic, which is not built
yet; the benches preset them.

## Results

Figures at the typical corner (tt, 1.8 V, 27 C) from the schematics with junction areas and wire-load
estimates, each from `signoff sim signoff/pll.toml BENCH --corner tt` on 2026-12-21; the model rows run the
behavioural loop fitted to those schematics. The ss and ff figures are in the CI log. At ss every
oscillator, buffer and start-up row holds and the loop meets ratio (432 ppm), residual (24.2%) and sign;
at ff the whole transistor loop finds no DC operating point yet, so the loop and model benches fail
there. signoff/pending lists every open row with its best figure.

| row | limit | tt | source |
|---|---|---|---|
| band cover | 3.92 to 4.08 GHz | 3.497 to 4.452 GHz | vco bench, schematic |
| adjacent band overlap | >= 30% of a step | 275% | vco bench, schematic |
| tank swing, differential peak | 0.5 to 1.3 V | 0.735 to 0.877 V | vco bench, schematic |
| divider miscounts | 0 | 0 | vco bench, schematic |
| reference spur | <= -42 dBc | -43.1 dBc | pump bench, schematic |
| static phase error | <= 40 ps | 15.5 ps | pump bench, schematic |
| static phase error, 16 mismatch samples | <= 40 ps | 7.9 to 41.2 ps (one miss) | pump bench, schematic |
| output duty into 200 fF | 45 to 55% | 50.6 to 50.9% | buffer bench, schematic |
| output duty, 16 mismatch samples | 45 to 55% | 50.2 to 52.0% | buffer bench, schematic |
| start-up of bias and oscillator | <= 1000 ns | 214 ns | startup bench, schematic |
| lock ratio after 40 cycles | <= 500 ppm | 201 ppm | loop bench, schematic |
| residual after 40 cycles | <= 40% | 43.2% (open) | loop bench, schematic |
| correction sign | 1 | 1 | loop bench, schematic |
| model agreement | <= 20% | 21.2% (open) | loop bench, schematic against model |
| power in lock, 200 fF load | <= 36 mW | 18.9 mW | loop bench, schematic |
| settling from presets, 1 ns step | <= 10 us | 0.74 us | model bench, model |

At tt the loop bench picks band 5 and trim code 3, as calibration would, and locks at VCTRL = 0.83 V
with an oscillator gain of 217 MHz/V. Lock time from reset, bandwidth, phase margin and jitter are not
measured yet, and the control logic, the vco_core layout and the planted faults are not built yet.

## Use

```
make lock      # netlists, model, then the whole transistor loop at tt and its figures
make check     # what CI runs: measurement tests, then signoff run on every configuration in signoff/
```

`make plots` draws doc/plots/ from the newest tt runs of the vco and loop benches.

## Tools

The project needs, on the machine: `signoff` (the sign-off command), ngspice 45, xschem, OpenVAF, Tcl 8.6
with tcllib, and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages it uses (make,
tcl, tcllib) and checks that the rest is present. `make plots` also needs gnuplot (Debian gnuplot-nox).
No package had to be substituted.

`signoff run signoff/pll.toml` judges every row of the specification against the benches at tt, ss and
ff. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints.

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, netlisted to build/netlist/ by `make netlists` |
| spice/ | hand-written levels above the leaves: coil, vco, div16, div4, pll_analog |
| model/ | Verilog-A oscillator of the behavioural loop |
| benches/ | ngspice decks and Tcl bench scripts named in signoff/pll.toml |
| lib/ | measurement code used by the benches |
| tests/ | tests of the measurement code (`tclsh tests/run.tcl`) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
