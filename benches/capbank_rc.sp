capbank_rc: one capbank side's capacitance and series R C at every code (F4 record)
* Z = v/i at 100 MHz read as a series R C. Equal R C at every code makes the switches'
* lead the same whatever the code. Schematic; no row.
vdd vdd 0 {vdd}
* the leaf's schematic: emmtone_core, which holds it, is signed off drawn
.include $ROOT/build/netlist/emmtone_capbank.spice
vdrv outp 0 dc 1.0 ac 1
vhold outn 0 1.0
.include $ROOT/benches/trim_pins.inc
x_c outp outn vdd 0 trim0 trim1 trim2 trim3 trim4 emmtone_capbank
.control
set rcmin = 1e9
set rcmax = 0
setplot const
let k = 0
while k < 32
  alter vcode dc = $&k
  ac lin 1 100e6 100e6
  let z = -v(outp)/i(vdrv)
  let w = 2*pi*100e6
  let c = -1/(w*imag(z))
  let rc_ns = 1e9*real(z)*c
  let c_pf = 1e12*c
  if k = 0
    echo "c_pf_0 = $&c_pf"
  end
  if k = 31
    echo "c_pf_31 = $&c_pf"
  end
  if rc_ns < $rcmin
    set rcmin = "$&rc_ns"
  end
  if rc_ns > $rcmax
    set rcmax = "$&rc_ns"
  end
  destroy
  setplot const
  let k = k + 1
end
echo "rc_ns_min = $rcmin"
echo "rc_ns_max = $rcmax"
.endc
.end
