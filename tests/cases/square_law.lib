* ============================================================================
* square_law.lib     level-1 MOS with closed-form gm and gmb
* ============================================================================
* No overlap, no channel-length modulation, no side-wall junctions, so in
* saturation ID = KP/2 W/L (VGS - VT)^2 with
* VT = VTO + GAMMA (sqrt(PHI - VBS) - sqrt(PHI)).
.model square_n nmos level=1 kp=200u vto=0.40 gamma=0.50 phi=0.70 lambda=0 ld=0 is=1e-14
.model square_p pmos level=1 kp=80u vto=-0.45 gamma=0.30 phi=0.80 lambda=0 ld=0 is=1e-14
