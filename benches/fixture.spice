* Lichen-RX bench fixture

* supplies and reference
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Iref vdd iref 100u

* range pin from a kit buffer on its own supply
xpin pin 0 0 vdrive vdrive lowgain sky130_fd_sc_hd__buf_2

* amplifier between its coils
xlg port rfin coil l={lg}
xls deg 0 coil l={ls}
xdut rfin deg out lowgain iref vdd 0 lichen_rx

* mixer gate
Cmix out 0 100f
