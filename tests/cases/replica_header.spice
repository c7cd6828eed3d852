* Level 1 stand-in for a kit device, wrapped as the kit wraps its own
* KP W/L is 1 mS at W = 10 and L = 1, so gm is 1 mS times Vds in triode.
.model level_one nmos level=1 vto=0.7 kp=100u
.subckt fake_nfet d g s b w=1 l=1
mfake_nfet d g s b level_one w={w*1u} l={l*1u}
.ends fake_nfet
