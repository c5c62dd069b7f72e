pulskip channel: one level above mid-scale in two consecutive frames, then a step of the same size at IN
.include ../circuits/pulskip.spice
.param tclk=156.25n
.param gain_level=0
.param trim_code=32
.param vinj=0.6 inject1=0.40 inject2=0.40 inject3=0 inject4=0 inject5=0 inject6=0 inject7=0
* The follower passes about 0.84 of its gate step, so IN steps by about 0.40 V
.param vg_ped=1.70 sensor1=0 sensor2=0 sensor3=0.476 sensor4=0 sensor5=0 sensor6=0 sensor7=0
.include channel_frames.cir
* noopiter: see channel_frames.cir
.options noopiter

* CODES AND LEVELS
.meas tran code_first find par('1000*i(Vcount)') at={t0+1*64*tclk+30n}
.meas tran code_repeat find par('1000*i(Vcount)') at={t0+2*64*tclk+30n}
.meas tran code_in find par('1000*i(Vcount)') at={t0+3*64*tclk+30n}
.meas tran inj_a find v(inj) at={t0+(1*64+5)*tclk-2n}
.meas tran inj_b find v(inj) at={t0+(1*64+9)*tclk-2n}
.meas tran in_a find v(in) at={t0+(2*64+5)*tclk-2n}
.meas tran in_b find v(in) at={t0+(2*64+9)*tclk-2n}
.meas tran level_inject param='inj_a-inj_b'
.meas tran level_in param='in_a-in_b'
.meas tran pedestal find v(in) at={t0+2*tclk}
.meas tran repeat_diff param='abs(code_first-code_repeat)'
* The IN step is compared with the Inject step; their small difference is taken at unity gain
.meas tran in_error_lsb param='abs(code_in-code_repeat-(level_in-level_inject)*1024/vref)'

.save v(inj) v(in) i(Vcount)
.tran 1n 35.1u 0 10n
.end
