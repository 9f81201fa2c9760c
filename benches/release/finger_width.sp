* one wide finger against the same width in fingers of 4 um, at ss, 85 C and 1.08 V
* run from a folder that holds a copy of the kit's ngspice .spiceinit: PDK=ihp-sg13g2 ngspice -b finger_width.sp
.lib cornerMOSlv.lib mos_ss
.temp 85
vd d 0 -0.54
vg g 0 -1.08
vdn dn 0 0.54
vgn gn 0 1.08
xp4 d g 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xp6 d g 0 0 sg13_lv_pmos w=6u l=0.13u ng=1
xp6b d g 0 0 sg13_lv_pmos w=6u l=0.13u ng=2
xp8 d g 0 0 sg13_lv_pmos w=8u l=0.13u ng=1
xp8b d g 0 0 sg13_lv_pmos w=8u l=0.13u ng=2
xn2 dn gn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xn4 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xn4b dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
.control
op
echo pmos 4 um, 1 finger: $&@n.xp4.nsg13_lv_pmos[ids]
echo pmos 6 um, 1 finger: $&@n.xp6.nsg13_lv_pmos[ids]
echo pmos 6 um, 2 fingers: $&@n.xp6b.nsg13_lv_pmos[ids]
echo pmos 8 um, 1 finger: $&@n.xp8.nsg13_lv_pmos[ids]
echo pmos 8 um, 2 fingers: $&@n.xp8b.nsg13_lv_pmos[ids]
echo nmos 2 um, 1 finger: $&@n.xn2.nsg13_lv_nmos[ids]
echo nmos 4 um, 1 finger: $&@n.xn4.nsg13_lv_nmos[ids]
echo nmos 4 um, 2 fingers: $&@n.xn4b.nsg13_lv_nmos[ids]
.endc
.end
