pulskip: one frame at gain 1 with 0.33 V on Inject
.include ../circuits/pulskip.spice
.param tclk=156.25n
.param gain_level=0
.param trim_code=32
.param vinj=0.6 inject1=0.33 inject2=0 inject3=0 inject4=0 inject5=0 inject6=0 inject7=0
.param vg_ped=1.70 sensor1=0 sensor2=0 sensor3=0 sensor4=0 sensor5=0 sensor6=0 sensor7=0
.include channel_frames.cir
* noopiter: see channel_frames.cir
.options noopiter
.meas tran code find par('1000*i(Vcount)') at={t0+64*tclk+30n}
.save i(Vcount)
.tran 1n 15.1u 0 10n
.end
