* TAG RESET
* Every source that can clock logic has a point every 0.5 ns through its edges,
* so that no time step swallows an edge that reaches a flip-flop.
vreset reset_source 0 pwl(0 0 {trelease} 0
+ {trelease+0.5n} {0.025*vdd} {trelease+1n} {0.05*vdd} {trelease+1.5n} {0.075*vdd} {trelease+2n} {0.1*vdd}
+ {trelease+2.5n} {0.125*vdd} {trelease+3n} {0.15*vdd} {trelease+3.5n} {0.175*vdd} {trelease+4n} {0.2*vdd}
+ {trelease+4.5n} {0.225*vdd} {trelease+5n} {0.25*vdd} {trelease+5.5n} {0.275*vdd} {trelease+6n} {0.3*vdd}
+ {trelease+6.5n} {0.325*vdd} {trelease+7n} {0.35*vdd} {trelease+7.5n} {0.375*vdd} {trelease+8n} {0.4*vdd}
+ {trelease+8.5n} {0.425*vdd} {trelease+9n} {0.45*vdd} {trelease+9.5n} {0.475*vdd} {trelease+10n} {0.5*vdd}
+ {trelease+10.5n} {0.525*vdd} {trelease+11n} {0.55*vdd} {trelease+11.5n} {0.575*vdd} {trelease+12n} {0.6*vdd}
+ {trelease+12.5n} {0.625*vdd} {trelease+13n} {0.65*vdd} {trelease+13.5n} {0.675*vdd} {trelease+14n} {0.7*vdd}
+ {trelease+14.5n} {0.725*vdd} {trelease+15n} {0.75*vdd} {trelease+15.5n} {0.775*vdd} {trelease+16n} {0.8*vdd}
+ {trelease+16.5n} {0.825*vdd} {trelease+17n} {0.85*vdd} {trelease+17.5n} {0.875*vdd} {trelease+18n} {0.9*vdd}
+ {trelease+18.5n} {0.925*vdd} {trelease+19n} {0.95*vdd} {trelease+19.5n} {0.975*vdd} {trelease+20n} {1*vdd})
xreset rst_n reset_source bench 0 sg13g2_buf_1

* DEMODULATOR-LIKE REFERENCE
* One 1 us period, 50% duty, repeats from the first reference edge on. The
* demodulator's output stage inverts, so the source idles high and ref_in low.
* The bench holds reference_stop low while the reader sends, and gives
* reference_shift, which is 0 V unless it shapes a last period.
vreference reference_source reference_shift pwl(
+ 0 {1*vdd} 0.5n {0.975*vdd} 1n {0.95*vdd} 1.5n {0.925*vdd}
+ 2n {0.9*vdd} 2.5n {0.875*vdd} 3n {0.85*vdd} 3.5n {0.825*vdd}
+ 4n {0.8*vdd} 4.5n {0.775*vdd} 5n {0.75*vdd} 5.5n {0.725*vdd}
+ 6n {0.7*vdd} 6.5n {0.675*vdd} 7n {0.65*vdd} 7.5n {0.625*vdd}
+ 8n {0.6*vdd} 8.5n {0.575*vdd} 9n {0.55*vdd} 9.5n {0.525*vdd}
+ 10n {0.5*vdd} 10.5n {0.475*vdd} 11n {0.45*vdd} 11.5n {0.425*vdd}
+ 12n {0.4*vdd} 12.5n {0.375*vdd} 13n {0.35*vdd} 13.5n {0.325*vdd}
+ 14n {0.3*vdd} 14.5n {0.275*vdd} 15n {0.25*vdd} 15.5n {0.225*vdd}
+ 16n {0.2*vdd} 16.5n {0.175*vdd} 17n {0.15*vdd} 17.5n {0.125*vdd}
+ 18n {0.1*vdd} 18.5n {0.075*vdd} 19n {0.05*vdd} 19.5n {0.025*vdd}
+ 20n {0*vdd}
+ {0.5u} 0
+ {0.5u+0.5n} {0.025*vdd} {0.5u+1n} {0.05*vdd} {0.5u+1.5n} {0.075*vdd} {0.5u+2n} {0.1*vdd}
+ {0.5u+2.5n} {0.125*vdd} {0.5u+3n} {0.15*vdd} {0.5u+3.5n} {0.175*vdd} {0.5u+4n} {0.2*vdd}
+ {0.5u+4.5n} {0.225*vdd} {0.5u+5n} {0.25*vdd} {0.5u+5.5n} {0.275*vdd} {0.5u+6n} {0.3*vdd}
+ {0.5u+6.5n} {0.325*vdd} {0.5u+7n} {0.35*vdd} {0.5u+7.5n} {0.375*vdd} {0.5u+8n} {0.4*vdd}
+ {0.5u+8.5n} {0.425*vdd} {0.5u+9n} {0.45*vdd} {0.5u+9.5n} {0.475*vdd} {0.5u+10n} {0.5*vdd}
+ {0.5u+10.5n} {0.525*vdd} {0.5u+11n} {0.55*vdd} {0.5u+11.5n} {0.575*vdd} {0.5u+12n} {0.6*vdd}
+ {0.5u+12.5n} {0.625*vdd} {0.5u+13n} {0.65*vdd} {0.5u+13.5n} {0.675*vdd} {0.5u+14n} {0.7*vdd}
+ {0.5u+14.5n} {0.725*vdd} {0.5u+15n} {0.75*vdd} {0.5u+15.5n} {0.775*vdd} {0.5u+16n} {0.8*vdd}
+ {0.5u+16.5n} {0.825*vdd} {0.5u+17n} {0.85*vdd} {0.5u+17.5n} {0.875*vdd} {0.5u+18n} {0.9*vdd}
+ {0.5u+18.5n} {0.925*vdd} {0.5u+19n} {0.95*vdd} {0.5u+19.5n} {0.975*vdd} {0.5u+20n} {1*vdd}
+ {1u} {vdd}) r=0 td={tstart}
xdemodulator demodulator reference_source reference_stop bench 0 sg13g2_nor2_1
xrdemodulator demodulator ref_in 0 rppd w=0.5e-6 l=38e-6 m=1 b=0

* The demodulator's output net runs across the tag to the clock.
xw_demodulator ref_in 0 cparasitic C=0.45p

* DEVICE UNDER TEST
xdut vdd 0 ref_in rst_n clk_out lock hold peatagclock

* BASEBAND LOAD
cload clk_out 0 100f
xload baseband clk_out bench 0 sg13g2_buf_1
