* sh_phases loaded by sh_core and the estimated wire loads of sh_top between them
vdd vdd 0 {vdd}
vphases vdd vddphases 0
vcore vdd vddcore 0

* clock with real edges, run falls in the third sample phase, after the last timing read
vclock clksrc 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclock clksrc clk 50
vrun run 0 pwl(0 {vdd} 1100n {vdd} 1101n 0)
vrange rngq 0 {vdd}
vreset rst 0 0

* core terminals held at their operating levels, the ota off
vcm vcm 0 0.9
vcmx vcmx 0 0.5
vinp inp 0 1.2
vinn inn 0 0.6
voutp outp 0 1.1
voutn outn 0 0.7
vxp xp 0 0.5
vxn xn 0 0.5
vcmfb vcmfb 0 0.6
vbcm vbcm 0 0.6
vbp vbp 0 {vdd}
vcp vcp 0 {vdd}
vcn vcn 0 0
vbn vbn 0 0
vpd pd 0 {vdd}

xphases vddphases 0 clk run rngq rst p1 p1b p1e p2 p2b p1r p1rb p2r res resb sh_phases
xcore vddcore 0 inp inn outp outn xp xn vcmfb vcm vcmx vbp vcp vcn vbn vbcm pd p1 p1b p1e p2 p2b p1r p1rb p2r res resb sh_core

* wire loads between the blocks, as in sh_top
cwp1 p1 0 40f
cwp1b p1b 0 40f
cwp1e p1e 0 40f
cwp2 p2 0 40f
cwp2b p2b 0 40f
cwp1r p1r 0 20f
cwp1rb p1rb 0 20f
cwp2r p2r 0 20f
cwres res 0 30f
cwresb resb 0 30f

.option klu

.control
save vdd clk p1 p1b p1e p2 p2b p1r p1rb p2r vphases#branch vdd#branch vcore#branch
tran 20p 2000n 0 50p

* second period, clock rises at 750 ns and falls at 1000 ns
meas tran vsupply find v(vdd) at=10n
let half = vsupply/2
meas tran tclkr when v(clk)=half rise=1 td=700n
meas tran tclkf when v(clk)=half fall=1 td=950n
meas tran tp1ef when v(p1e)=half fall=1 td=700n
meas tran tp1f when v(p1)=half fall=1 td=700n
meas tran tp2r when v(p2)=half rise=1 td=700n
meas tran tp2f when v(p2)=half fall=1 td=950n
meas tran tp1r when v(p1)=half rise=1 td=950n
meas tran tp1er when v(p1e)=half rise=1 td=950n
meas tran tp1rf when v(p1r)=half fall=1 td=700n
meas tran tp2rr when v(p2r)=half rise=1 td=700n
meas tran tp1bf when v(p1b)=half fall=1 td=950n
meas tran tp1bf0 when v(p1b)=half rise=1 td=700n
meas tran tp2bf when v(p2b)=half fall=1 td=700n
meas tran tp2br when v(p2b)=half rise=1 td=950n

let clk_to_p2_ns = (tp2r - tclkr)*1e9
let p1e_lead_ns = (tp1f - tp1ef)*1e9
let gap_rise_ns = (tp2r - tp1f)*1e9
let gap_fall_ns = (tp1r - tp2f)*1e9
let gap_fall_e_ns = (tp1er - tp2f)*1e9
let clk_to_p1_ns = (tp1r - tclkf)*1e9
let clk_to_p1e_ns = (tp1er - tclkf)*1e9
let clk_to_p1ef_ns = (tp1ef - tclkr)*1e9
let clk_to_p2f_ns = (tp2f - tclkf)*1e9
let p2r_skew_ns = (tp2rr - tp2r)*1e9
let p1r_skew_ns = (tp1rf - tp1f)*1e9
let p1r_lead_ns = (tp1rf - tp1ef)*1e9
let gap_rise_r_ns = (tp2r - tp1rf)*1e9
let gap_rise_b_ns = (tp2bf - tp1bf0)*1e9
let gap_fall_b_ns = (tp1bf - tp2br)*1e9
echo "clk_to_p2_ns = $&clk_to_p2_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "gap_fall_p1e_ns = $&gap_fall_e_ns"
echo "clk_to_p1_ns = $&clk_to_p1_ns"
echo "clk_to_p1e_ns = $&clk_to_p1e_ns"
echo "clk_to_p1e_fall_ns = $&clk_to_p1ef_ns"
echo "clk_to_p2_fall_ns = $&clk_to_p2f_ns"
echo "p2r_skew_ns = $&p2r_skew_ns"
echo "p1r_skew_ns = $&p1r_skew_ns"
echo "p1e_lead_p1r_ns = $&p1r_lead_ns"
echo "gap_rise_p1r_ns = $&gap_rise_r_ns"
echo "gap_rise_b_ns = $&gap_rise_b_ns"
echo "gap_fall_b_ns = $&gap_fall_b_ns"

* supply current of sh_phases over period two
meas tran qphases integ vphases#branch from=500n to=1000n
let idd_ua = qphases/500n*1e6
echo "idd_ua = $&idd_ua"

* both blocks with run low and the clock still running
meas tran qoff integ vdd#branch from=1500n to=2000n
meas tran qoffphases integ vphases#branch from=1500n to=2000n
let idd_pd_na = -qoff/500n*1e9
let idd_pd_phases_na = qoffphases/500n*1e9
echo "idd_pd_na = $&idd_pd_na"
echo "idd_pd_phases_na = $&idd_pd_phases_na"
meas tran p1pd max v(p1) from=1500n to=2000n
meas tran p2pd max v(p2) from=1500n to=2000n
meas tran p1epd max v(p1e) from=1500n to=2000n
meas tran p1bpd min v(p1b) from=1500n to=2000n
echo "pd_p1_max_v = $&p1pd"
echo "pd_p2_max_v = $&p2pd"
echo "pd_p1e_max_v = $&p1epd"
echo "pd_p1b_min_v = $&p1bpd"
.endc
.end
