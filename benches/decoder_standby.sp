* row decoder in standby, WLEN low and row address 4, each wordline with its row's load

vsup vdd 0 {vdd}
vmeter vdd vdd_decoder 0

* address 4, held through the register outputs' resistance
vhigh high 0 {vdd}
ra0 0 a0 1k
ra1 0 a1 1k
ra2 high a2 1k
ra3 0 a3 1k
ra4 0 a4 1k
rwlen 0 wlen 1k

xdecoder a0 a1 a2 a3 a4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdd_decoder 0 row_decoder

* each wordline with its 16 access gates and its Metal1
.subckt row_load WL VSS
xm1 VSS WL VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 m=1
xc1 WL VSS cap_cmim w=2.3u l=2.3u m=1
.ends row_load
xrow0 wl0 0 row_load
xrow1 wl1 0 row_load
xrow2 wl2 0 row_load
xrow3 wl3 0 row_load
xrow4 wl4 0 row_load
xrow5 wl5 0 row_load
xrow6 wl6 0 row_load
xrow7 wl7 0 row_load
xrow8 wl8 0 row_load
xrow9 wl9 0 row_load
xrow10 wl10 0 row_load
xrow11 wl11 0 row_load
xrow12 wl12 0 row_load
xrow13 wl13 0 row_load
xrow14 wl14 0 row_load
xrow15 wl15 0 row_load
xrow16 wl16 0 row_load
xrow17 wl17 0 row_load
xrow18 wl18 0 row_load
xrow19 wl19 0 row_load
xrow20 wl20 0 row_load
xrow21 wl21 0 row_load
xrow22 wl22 0 row_load
xrow23 wl23 0 row_load
xrow24 wl24 0 row_load
xrow25 wl25 0 row_load
xrow26 wl26 0 row_load
xrow27 wl27 0 row_load
xrow28 wl28 0 row_load
xrow29 wl29 0 row_load
xrow30 wl30 0 row_load
xrow31 wl31 0 row_load

.include ../spice/row_decoder.sp

.control
set num_threads=1
tran 10p 20n
meas tran decoder_current avg i(vmeter) from=15n to=20n
let decoder_standby_na = 1e9 * decoder_current
echo "decoder_standby_na = $&decoder_standby_na"
.endc
.end
