outbuf from a tank source at 3.92 and 4.08 GHz into 200 fF

* The tank at resonance looks like about 300 ohm differential (1.2 nH, 3 ohm series,
* Q = 10), so each side is driven through 150 ohm around the VDD/2 common mode.
.param fin=4e9 swing=0.8 rtank=150

* SUPPLY AND BIAS BLOCK
vdd vdd 0 {vdd}
vss vss 0 0
* The bias block on its own supply, so that i(vdd) is the buffer's; its outputs for the other
* blocks each go into a resistor at about a diode's voltage.
vddb vddb 0 {vdd}
xbias vddb vss vddb ibvco ibcml ib iucp iuvf bias
ribvco ibvco 0 5k
ribcml ibcml 0 5k
riucp iucp 0 5k
riuvf iuvf 0 5k

* TANK SOURCE
vp tankp 0 sin({vdd/2} {swing/2} {fin}) ac 1
vn tankn 0 sin({vdd/2} {-swing/2} {fin})
rp tankp inp {rtank}
rn tankn inn {rtank}

* BUFFER INTO 200 fF
xbuffer vdd vss inp inn out ib outbuf
cload out 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* INPUT CAPACITANCE
ac lin 1 4e9 4e9
let admittance = (v(tankp) - v(inp)) / 150 / v(inp)
let cin_ff = 1e15 * imag(admittance) / (2 * pi * 4e9)
echo "buffer_cin_ff = $&cin_ff"

* DUTY AND POWER
* The duty loop settles within 20 ns; buffer_measure.tcl takes the last 10 ns. The 5 ps maximum
* step costs less than half of 2 ps and moved the duty by 0.02 points at tt.
foreach frequency 3.92e9 4.08e9
  foreach peak 0.5 0.8 1.3
    alterparam fin = $frequency
    alterparam swing = $peak
    reset
    tran 1p 30n 0 5p
    wrdata buffer_{$frequency}_{$peak}.txt v(out) v(vdd) i(vdd)
  end
end

rusage all
.endc

.end
