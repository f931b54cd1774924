* carrier source, 1 kohm, and the coil tuned to 13.56 mhz with q = 20
* the source amplitude is scaled by the loaded tank's gain, so the rf peak lands on amp
.param fcarrier=13.56e6 lcoil=1.5u rcoil=6.4 rsource=1k cmacro=0.15p
.param ctank={1/((2*3.14159265359*fcarrier)**2*lcoil) - cmacro}
.param rtank={lcoil/(rcoil*(ctank+cmacro))}
.param vsource={amp*(1+rsource/rtank)}
bcarrier carrier 0 v={vsource*v(mod)*sin(2*3.14159265359*fcarrier*time)}
rsource carrier rf {rsource}
lcoil rf coil {lcoil}
rcoil coil 0 {rcoil}
ctank rf 0 {ctank}
