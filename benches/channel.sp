pulskip channel: four Inject levels across the unity-gain range at gain 1
.include ../circuits/pulskip.spice
.param tclk=156.25n
.param gain_level=0
.param trim_code=32
.param vinj=0.6 inject1=0.05 inject2=0.19 inject3=0.33 inject4=0.47 inject5=0 inject6=0 inject7=0
.param vg_ped=1.70 sensor1=0 sensor2=0 sensor3=0 sensor4=0 sensor5=0 sensor6=0 sensor7=0
.include channel_frames.cir
* noopiter: see channel_frames.cir, which sets the other options, xtrtol among them
.options noopiter
.include channel_measures.cir
.save v(inj) v(in) i(Vcount)
.tran 1n 45.1u 0 10n
.end
