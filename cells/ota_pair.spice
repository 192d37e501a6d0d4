* OTA input pair, sg13_hv PMOS in weak inversion

.subckt ota_pair s d1 d2 inp inn

* matched pair
xin1 d1 inp s s sg13_hv_pmos w=20u l=1u ng=4 ; 20 um2 for about 1 mV sigma, W/L 20 for gm/Id near 22
xin2 d2 inn s s sg13_hv_pmos w=20u l=1u ng=4 ; twin of xin1

* end dummies, held off
xdummy1 s s s s sg13_hv_pmos w=5u l=1u ng=1 ; one finger of the pair
xdummy2 s s s s sg13_hv_pmos w=5u l=1u ng=1 ; one finger of the pair

.ends ota_pair
