wake-pattern correlator in ngspice through d_cosim

* correlator block
* needs build/logic/argil_corr_cosim.vvp (make logic) and ngspice run from the project root
* analog nodes: vdd, slice, en, rst_n, clk in, irq out; pattern 16'hA5C3 tied to vdd and 0
* the bridges switch at exactly half supply, so slow analog edges never read as unknown
.model corr_in adc_bridge in_low=0.9 in_high=0.9
.model corr_out dac_bridge out_low=0 out_high=1.8 t_rise=20n t_fall=20n
.model corr_dut d_cosim simulation="ivlng" sim_args=["build/logic/argil_corr_cosim.vvp"]
acorr_in [vdd 0 vdd 0 0 vdd 0 vdd vdd vdd 0 0 0 0 vdd vdd slice en rst_n clk]
+ [corr_p15 corr_p14 corr_p13 corr_p12 corr_p11 corr_p10 corr_p9 corr_p8 corr_p7 corr_p6 corr_p5 corr_p4 corr_p3 corr_p2 corr_p1 corr_p0 corr_slice corr_en corr_rst_n corr_clk] corr_in
acorr [corr_p15 corr_p14 corr_p13 corr_p12 corr_p11 corr_p10 corr_p9 corr_p8 corr_p7 corr_p6 corr_p5 corr_p4 corr_p3 corr_p2 corr_p1 corr_p0 corr_slice corr_en corr_rst_n corr_clk] [corr_irq] corr_dut
acorr_out [corr_irq] [irq] corr_out
* end of correlator block

* supply, enable and reset
vdd vdd 0 1.8
ven en 0 1.8
vrst rst_n 0 pwl(0 0 50u 0 50.02u 1.8)

* 32.768 kHz clock through its source resistance
vclk clk_src 0 pulse(0 1.8 0 20n 20n 15.23879u 30.51758u)
rclk clk_src clk 1k

* one frame from 1 ms: 40 us latency, on-pulses 30 us long
* the pattern's last chip ends at 7 ms
vslice slice 0 pwl(
+ 0 0  1040u 0  1040.02u 1.8  1195u 1.8
+ 1195.02u 0  1290u 0  1290.02u 1.8  1445u 1.8
+ 1445.02u 0  1540u 0  1540.02u 1.8  1695u 1.8
+ 1695.02u 0  1790u 0  1790.02u 1.8  1945u 1.8
+ 1945.02u 0  2040u 0  2040.02u 1.8  2195u 1.8
+ 2195.02u 0  2290u 0  2290.02u 1.8  2445u 1.8
+ 2445.02u 0  2540u 0  2540.02u 1.8  2695u 1.8
+ 2695.02u 0  2790u 0  2790.02u 1.8  2945u 1.8
+ 2945.02u 0  3040u 0  3040.02u 1.8  3195u 1.8
+ 3195.02u 0  3415u 0  3415.02u 1.8  3695u 1.8
+ 3695.02u 0  3915u 0  3915.02u 1.8  4070u 1.8
+ 4070.02u 0  4165u 0  4165.02u 1.8  4445u 1.8
+ 4445.02u 0  4665u 0  4665.02u 1.8  4945u 1.8
+ 4945.02u 0  5040u 0  5040.02u 1.8  5195u 1.8
+ 5195.02u 0  5290u 0  5290.02u 1.8  5445u 1.8
+ 5445.02u 0  5665u 0  5665.02u 1.8  5820u 1.8
+ 5820.02u 0  5915u 0  5915.02u 1.8  6070u 1.8
+ 6070.02u 0  6165u 0  6165.02u 1.8  6320u 1.8
+ 6320.02u 0  6415u 0  6415.02u 1.8  6695u 1.8
+ 6695.02u 0  6790u 0  6790.02u 1.8  6945u 1.8
+ 6945.02u 0  7165u 0  7165.02u 1.8  7320u 1.8
+ 7320.02u 0  7415u 0  7415.02u 1.8  7570u 1.8
+ 7570.02u 0 )

.control
set num_threads=1
tran 1u 8.5m

* irq edges, and -1 for the rise time when irq never rose
let irq_high = v(irq) gt 0.9
let irq_last = length(irq_high) - 1
let irq_steps = irq_high[1,irq_last] - irq_high[0,irq_last - 1]
let irq_count = length(irq_steps) * mean(irq_steps gt 0.5)
let irq_rise_us = -1
if irq_count > 0
  meas tran irq_rise when v(irq)=0.9 rise=1
  let irq_rise_us = irq_rise * 1e6
end
echo "irq_rise_us = $&irq_rise_us"
echo "irq_count = $&irq_count"
.endc

.end
