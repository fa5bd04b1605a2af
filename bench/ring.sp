* ring: top of band 7 of the drawn delay line alone, with kit cells as its loads

vdd vdd 0 {vdd}
vring vring 0 {vdd}

* band 7, VCTRL at the top of its window
vctrl vctrl 0 1.25
vband2 band2 0 {vdd}
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}

* SEL high until 1 ns to start the ring from a known state, REFB held low
vselin selin 0 pulse(0 {vdd} 1n 50p 50p 1 2)
xselbuf selin 0 0 vdd vdd sel sky130_fd_sc_hd__inv_1
xrefdrv vdd 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2

xring mux line vctrl band2 band1 band0 refb sel vring 0 ac_ring

* the counter's clock and the output buffer on MUX, the select logic and detector on LINE
xmuxclk mux 0 0 vdd vdd muxclk sky130_fd_sc_hd__inv_2
xmuxout mux 0 0 vdd vdd muxout sky130_fd_sc_hd__inv_4
xlinea line 0 0 vdd vdd linea sky130_fd_sc_hd__inv_2
xlineb line 0 0 vdd vdd lineb sky130_fd_sc_hd__inv_1
xlinec line 0 0 vdd vdd linec sky130_fd_sc_hd__inv_1
xlined line vdd 0 0 vdd vdd lined sky130_fd_sc_hd__and2_1

.control
set noaskquit
tran 5p 20n 0 5p
let vhalf = v(vdd)[0] / 2
set vhalfv = "$&vhalf"
meas tran tper trig v(mux) val=$vhalfv td=4n rise=1 targ v(mux) val=$vhalfv td=4n rise=5
let f_high_mhz = 4e-6 / tper
echo "f_high_mhz = $&f_high_mhz"
.endc

.end
