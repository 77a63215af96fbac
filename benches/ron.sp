* on-resistance of the sh_array switches: simulates the schematic of their cells
vdd vdd 0 {vdd}

* c1 of four units, as in the array
.param cunit = {sw_cap_mim_ca*(15.66 + sw_cap_mim_dw*1e6)**2}
vcap cfour 0 {4*cunit*1e12}

* gates held on, 10 mV across each switch
von on 0 {vdd}
xinput ina inb on 0 vdd 0 sh_array_input_gate
vina ina 0 0.9
vinb inb inc 0
vinc inc 0 0.89
xoutput outa outb on 0 vdd 0 sh_array_output_gate
vouta outa 0 0.9
voutb outb outc 0
voutc outc 0 0.89
xplate pla plb on 0 sh_array_plate_switch
vpla pla 0 0.5
vplb plb plc 0
vplc plc 0 0.49

* whole array in reset, every other switch open
voff off 0 0
xarray vdd 0 ain ain aoutp aoutn avcmx avcmx avcm avcmx off on off off on off on off on off sh_array
vain ain 0 0.9
vavcmx avcmx 0 0.5
vaoutp aoutp aoutpm 0
vaoutpm aoutpm 0 0.9
vaoutn aoutn 0 0.9
vavcm avcm 0 0.89

.control
let ron_in_min = 1e9
let ron_in_max = 0
let ron_out_min = 1e9
let ron_out_max = 0
let ron_reset_max = 0
let ron_plate_min = 1e9
let ron_plate_max = 0
let c_pf = 0
foreach level 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  alter vina dc = $level
  alter vinc dc = $level - 0.01
  alter vouta dc = $level
  alter voutc dc = $level - 0.01
  alter vaoutpm dc = $level
  alter vaoutn dc = $level
  alter vavcm dc = $level - 0.01
  op
  let rreset = -0.01/i(vaoutp)
  if rreset > ron_reset_max
    let ron_reset_max = rreset
  end
  let rin = 0.01/i(vinb)
  let rout = 0.01/i(voutb)
  if rin < ron_in_min
    let ron_in_min = rin
  end
  if rin > ron_in_max
    let ron_in_max = rin
  end
  if rout < ron_out_min
    let ron_out_min = rout
  end
  if rout > ron_out_max
    let ron_out_max = rout
  end
end

* plate switches around vcmx and the summing nodes
foreach level 0.4 0.45 0.5 0.55 0.6
  alter vpla dc = $level
  alter vplc dc = $level - 0.01
  op
  let rplate = 0.01/i(vplb)
  if rplate < ron_plate_min
    let ron_plate_min = rplate
  end
  if rplate > ron_plate_max
    let ron_plate_max = rplate
  end
end
let c_pf = v(cfour)
let ron_in_var = ron_in_max - ron_in_min
let ron_out_var = ron_out_max - ron_out_min
let ron_plate_var = ron_plate_max - ron_plate_min

* p2 path of c1: vcm gate and summing-node switch in series
let tau_p2_ns = (ron_out_max + ron_plate_max)*c_pf*1e-3
* p1 path of c1 top plate at vcmx
let tau_p1e_ns = ron_plate_max*c_pf*1e-3

echo "ron_in_min = $&ron_in_min"
echo "ron_in_max = $&ron_in_max"
echo "ron_in_var = $&ron_in_var"
echo "ron_out_min = $&ron_out_min"
echo "ron_out_max = $&ron_out_max"
echo "ron_out_var = $&ron_out_var"
echo "ron_reset_max = $&ron_reset_max"
echo "ron_plate_min = $&ron_plate_min"
echo "ron_plate_max = $&ron_plate_max"
echo "ron_plate_var = $&ron_plate_var"
echo "c1_pf = $&c_pf"
echo "tau_p2_ns = $&tau_p2_ns"
echo "tau_p1e_ns = $&tau_p1e_ns"
.endc
.end
