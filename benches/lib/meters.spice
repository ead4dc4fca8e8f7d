* Output stage meters

* The drawn output stage has no device names left to probe, so its supplies and sense
* drains are metered. I(MP) = i(vmp) - i(vps) and I(MN) = i(vmn) - i(vns).
vmp VDD VDDO 0
vmn VSSO 0 0
vps ps psf 0
vns nsf ns 0
