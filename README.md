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

RESULTS_TABLE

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
