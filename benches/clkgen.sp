* clkgen: phases alone at 8 MHz into the loads they see in the modulator, non-overlap and preset widths

.param period=125n
.param clocks=6
xclk clk rst_n spd p1 p1b p1e p1eb p2 p2b pre1 pre1b en1 pre2 pre2b en2 strb rst rstb spdo spdb vdd 0 clkgen

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
vrst rst_n 0 {vdd}
vspd spd 0 {vdd}

* gate and wire loads of int1, int2 and quant, with p2 and p2b carrying int1's transfer switches at
* four times their present width
cp1 p1 0 140f
cp1b p1b 0 200f
cp1e p1e 0 10f
cp1eb p1eb 0 25f
cp2 p2 0 150f
cp2b p2b 0 250f
cpre1 pre1 0 30f
cpre1b pre1b 0 50f
cen1 en1 0 5f
cpre2 pre2 0 35f
cpre2b pre2b 0 75f
cen2 en2 0 5f
cstrb strb 0 20f
crst rst 0 16f
crstb rstb 0 50f
cspdo spdo 0 34f
cspdb spdb 0 33f

* no step limit, as in the whole-modulator decks
.csparam supply={vdd}
.tran 0.1n {clocks*period} 0 {period}

.control
set num_threads=1
run
rusage all

* last clock, edges at half supply
let half = supply/2
meas tran p2_off when v(p2)=half fall=last
meas tran p2b_off when v(p2b)=half rise=last
meas tran p1_on when v(p1)=half rise=last
meas tran p1b_on when v(p1b)=half fall=last
meas tran p1e_on when v(p1e)=half rise=last
meas tran p1eb_on when v(p1eb)=half fall=last
meas tran p1e_off when v(p1e)=half fall=last
meas tran p1eb_off when v(p1eb)=half rise=last
meas tran p1_off when v(p1)=half fall=last
meas tran p1b_off when v(p1b)=half rise=last
meas tran p2_on when v(p2)=half rise=last
meas tran p2b_on when v(p2b)=half fall=last
meas tran pre1_on when v(pre1)=half rise=last
meas tran pre1_off when v(pre1)=half fall=last
meas tran en1_on when v(en1)=half rise=last
meas tran pre2_on when v(pre2)=half rise=last
meas tran pre2_off when v(pre2)=half fall=last
meas tran en2_on when v(en2)=half rise=last
meas tran strb_on when v(strb)=half rise=last

* gaps in both directions, true and complement lines
let gap_rise = vector(4)
let gap_rise[0] = p1_on - p2_off
let gap_rise[1] = p1b_on - p2b_off
let gap_rise[2] = p1e_on - p2_off
let gap_rise[3] = p1eb_on - p2b_off
let gap_fall = vector(2)
let gap_fall[0] = p2_on - p1_off
let gap_fall[1] = p2b_on - p1b_off
let gap_rise_ns = vecmin(gap_rise)*1e9
let gap_fall_ns = vecmin(gap_fall)*1e9
let gap_ns = min(gap_rise_ns, gap_fall_ns)

let p1e_lead_ns = (p1_off - p1e_off)*1e9
let p1eb_lead_ns = (p1b_off - p1eb_off)*1e9
let pre1_ns = (pre1_off - pre1_on)*1e9
let pre2_ns = (pre2_off - pre2_on)*1e9
let en1_wait_ns = (en1_on - pre1_off)*1e9
let en2_wait_ns = (en2_on - pre2_off)*1e9
let strb_after_p1_ns = (strb_on - p1_off)*1e9
print gap_ns gap_rise_ns gap_fall_ns p1e_lead_ns p1eb_lead_ns pre1_ns pre2_ns en1_wait_ns en2_wait_ns
print strb_after_p1_ns
.endc
.end
