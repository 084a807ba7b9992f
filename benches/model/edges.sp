vouchop model: chopper edges into Cin and Cfb with the OTA inputs held at vocm

* include
.include @HEADER@
.include @NETLIST@

* supplies and references
vdd vdd 0 {vdd}
vocm vocm 0 0.6
iib ib 0 5u

* Clock rising at 2 and 6 us and falling at 4 and 8 us, amplifying. The edges settle within 0.5 us,
* so the 4 us period only shortens the run and leaves the phase generator's timing as it is.
vclk clkx 0 pulse(0 {vdd} 2u 5n 5n 1.995u 4u)
rclk clkx clk_chop 100
vcal cal 0 0

* CH1 edges with 20 mV at the input (2 and 4 us), then CH2 edges with 80 mV at the outputs (6 and 8 us)
vip sp 0 pwl(0 0.36 5u 0.36 5.1u 0.35)
vin sn 0 pwl(0 0.34 5u 0.34 5.1u 0.35)
rsp sp inp 1k
rsn sn inn 1k
vop sop 0 pwl(0 0.6 5u 0.6 5.1u 0.64)
von son 0 pwl(0 0.6 5u 0.6 5.1u 0.56)
rop sop outp 100
ron son outn 100
cloadp outp 0 2p
cloadn outn 0 2p

* OTA inputs held at vocm by ammeters, the virtual ground that the OTA keeps
vgp gp 0 0.6
vgn gn 0 0.6
vmid mid 0 0.55

* blocks as wired in vouchop_amp
xbias ib vocm vbn vcn vcp vbt vbr pok vdd 0 vouchop_bias
xphase clk_chop cal phs phx c1_aa c1_bb c1_ab c1_ba tie part ch3s ch3x vdd 0 vouchop_phases
xch1a inp inn cinp cinn c1_aa c1_bb c1_ab c1_ba 0 vouchop_chopper
xnet cinp cinn gp gn outp outn fop fon ch2p ch2n vocm tie part vbr vdd 0 vouchop_capnet
xch2a fop fon ch2p ch2n phs phs phx phx 0 vouchop_chopper
xch2b fop fon ch2p ch2n phs phs phx phx 0 vouchop_chopper
xch2c fop fon ch2p ch2n phs phs phx phx 0 vouchop_chopper
xch2d fop fon ch2p ch2n phs phs phx phx 0 vouchop_chopper
xch3 mid mid mid mid ch3s ch3s ch3x ch3x 0 vouchop_chopper

* estimated wire load, as in vouchop_amp
cw9 ch2p 0 10f
cw10 ch2n 0 10f
cw11 cinp 0 20f
cw12 cinn 0 20f
cw13 phs 0 20f
cw14 phx 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk_chop phs phx cinp cinn xnet.fbp xnet.fbn vgp#branch vgn#branch
tran 1n 9.5u 0 10n
wrdata edges.txt v(clk_chop) v(phs) v(phx) v(cinp) v(cinn) v(xnet.fbp) v(xnet.fbn) i(vgp) i(vgn)
.endc
.end
