* TAG RESET
vreset reset_source 0 pwl(0 0 {trelease} 0 {trelease+20n} {vdd})
xreset rst_n reset_source bench 0 sg13g2_buf_1

* DEMODULATOR-LIKE REFERENCE
* The source is inverted by the demodulator's output stage, so it idles high.
vreference reference_source 0 pulse({vdd} 0 {tstart-10n} 20n 20n {0.5u-20n} 1u {cycles})
xdemodulator demodulator reference_source bench 0 sg13g2_inv_1
xrdemodulator demodulator ref_in 0 rppd w=0.5e-6 l=38e-6 m=1 b=0

* DEVICE UNDER TEST
xdut vdd 0 ref_in rst_n clk_out lock hold peatagclock

* BASEBAND LOAD
cload clk_out 0 100f
xload baseband clk_out bench 0 sg13g2_buf_1
