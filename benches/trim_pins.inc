* trim_pins.inc: the IP's static trim pins in a testbench, decoded from the code on vcode
* (0..31, trim4 the MSB) at the high level on vtrimhi, by default the corner's supply
* (the pins are tied to vdd or vss). The trim search, code_hold.inc or the deck alters
* the two sources.
vcode ncode 0 0
vtrimhi ntrimhi 0 {vdd}
btrim0 trim0 0 v = v(ntrimhi)*(floor(v(ncode)) - 2*floor(v(ncode)/2))
btrim1 trim1 0 v = v(ntrimhi)*(floor(v(ncode)/2) - 2*floor(v(ncode)/4))
btrim2 trim2 0 v = v(ntrimhi)*(floor(v(ncode)/4) - 2*floor(v(ncode)/8))
btrim3 trim3 0 v = v(ntrimhi)*(floor(v(ncode)/8) - 2*floor(v(ncode)/16))
btrim4 trim4 0 v = v(ntrimhi)*floor(v(ncode)/16)
