* Lichen-RX bench fixture

* supplies
* The reference's output device has its own source, so i(vdd) is the IP's own current.
Vdd vdd 0 {vdd}
Vdd_iref vdd_iref 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vdrive vdrive 0 {vdd}

* reference current from a pfet mirror, fed with ifeed
.param ifeed=200u
Ifeed ref_feed 0 {ifeed}
xref iref ref_feed vdd_iref vdd_ref reference

* range and enable pins from kit buffers on their own supply
xpin pin 0 0 vdrive vdrive lowgain sky130_fd_sc_hd__buf_2
xenable enable_pin 0 0 vdrive vdrive enable sky130_fd_sc_hd__buf_2

* amplifier between its coils, the input loop's series resistance beside Lg
xlg port lgend coil l={lg}
Rseries lgend rfin {rseries}
xls deg 0 coil l={ls}
xdut rfin deg out lowgain enable iref vdd 0 lichen_rx

* mixer gate
Cmix out 0 100f
