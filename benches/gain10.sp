pulskip at gain 10: four sensor steps 1.1 mV apart at IN, and the power over whole frames
.include ../circuits/pulskip.spice
.param tclk=156.25n
.param gain_level={vdd}
* The DAC schematic's best trim code is 11 at tt (nominal, no mismatch; the ratio bench now runs on
* the drawn core, whose best code is 34); at code 32 the 2.8% ratio error leaves about 7 LSB of DNL
* at the carry into code 256, inside these four levels
.param trim_code=11
.param vinj=0.6 inject1=0 inject2=0 inject3=0 inject4=0 inject5=0 inject6=0 inject7=0
* The follower passes about 0.84 of its gate step, so these give about 10.1 to 13.4 mV at IN
.param vg_ped=1.85 sensor1=12m sensor2=13.3m sensor3=14.6m sensor4=15.9m sensor5=0 sensor6=0 sensor7=0
* The controller's power budget, added until the flow reports it, because d_cosim draws no current
.param controller_uw=10
.include channel_frames.cir
* No noopiter here (channel_frames.cir): with it this deck stopped with 'timestep too small'
* 25.47 us in, inside a clock edge, at tt (whole run), its only corner

* CODES AND LEVELS AT IN
.meas tran code_1 find par('1000*i(Vcount)') at={t0+1*64*tclk+30n}
.meas tran code_2 find par('1000*i(Vcount)') at={t0+2*64*tclk+30n}
.meas tran code_3 find par('1000*i(Vcount)') at={t0+3*64*tclk+30n}
.meas tran code_4 find par('1000*i(Vcount)') at={t0+4*64*tclk+30n}
.meas tran in_1a find v(in) at={t0+(0*64+5)*tclk-2n}
.meas tran in_1b find v(in) at={t0+(0*64+9)*tclk-2n}
.meas tran in_2a find v(in) at={t0+(1*64+5)*tclk-2n}
.meas tran in_2b find v(in) at={t0+(1*64+9)*tclk-2n}
.meas tran in_3a find v(in) at={t0+(2*64+5)*tclk-2n}
.meas tran in_3b find v(in) at={t0+(2*64+9)*tclk-2n}
.meas tran in_4a find v(in) at={t0+(3*64+5)*tclk-2n}
.meas tran in_4b find v(in) at={t0+(3*64+9)*tclk-2n}
.meas tran level_1 param='in_1a-in_1b'
.meas tran level_2 param='in_2a-in_2b'
.meas tran level_3 param='in_3a-in_3b'
.meas tran level_4 param='in_4a-in_4b'
.meas tran pedestal find v(in) at={t0+2*tclk}

* POWER OVER FOUR WHOLE FRAMES
.meas tran p_vdd avg par('-v(vdd)*i(Vdd)') from={t0} to={t0+4*64*tclk}
.meas tran p_vref avg par('-v(vref_src)*i(Vref)') from={t0} to={t0+4*64*tclk}
.meas tran v_ibias avg v(ibias) from={t0} to={t0+4*64*tclk}
.meas tran p_ibias param='v_ibias*ibias'
.meas tran p_term avg par('-v(in)*i(Vsens)') from={t0} to={t0+4*64*tclk}
.meas tran analog_uw param='1e6*(p_vdd+p_vref+p_ibias+p_term)'
.meas tran power_uw param='analog_uw+controller_uw'

.save v(in) i(Vcount) v(vdd) i(Vdd) v(vref_src) i(Vref) v(ibias) i(Vsens)
.tran 1n 45.1u 0 10n
.end
