* Lichen-RX bench fixture

* supplies
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vdrive vdrive 0 {vdd}

* reference current from a pfet mirror fed with 100 uA
Ifeed ref_feed 0 100u
xref iref ref_feed vdd vdd_ref reference

* range pin from a kit buffer on its own supply
xpin pin 0 0 vdrive vdrive lowgain sky130_fd_sc_hd__buf_2

* amplifier between its coils, the input loop's series resistance beside Lg
xlg port lgend coil l={lg}
Rseries lgend rfin {rseries}
xls deg 0 coil l={ls}
xdut rfin deg out lowgain iref vdd 0 lichen_rx

* mixer gate
Cmix out 0 100f
