* OTA block benches: the bias cell and its start-up, from vdd
* The including deck names the node that start-up kicks as vref.

* bias and start-up as in refloop
xbias vdd 0 pb pz np nz kick biasfb biasfb bias
xstart vdd 0 kick pb vref ok preset startup

* rail wire loads as in refloop
xwpb pb 0 cparasitic c=60f
xwpz pz 0 cparasitic c=60f
xwnp np 0 cparasitic c=40f
xwnz nz 0 cparasitic c=40f
