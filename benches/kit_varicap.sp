rufwakevco kit_varicap: C(VTUNE) of the kit's varicap beside the chosen PMOS varactor
*==============================================================================
* kit_varicap.sp            Kit varicap against the thin-oxide PMOS varactor
*==============================================================================
* Run by `make varicap` (a recorded run): kit.lib and .spiceinit are written beside it.
.include kit.lib

*------------------------------------------------------------------- parameters
.param vt=0

*------------------------------------------------------------------- kit varicap
VTK    tk    0     dc 1.2 ac 1                                          ; tank node at VDD
VWK    wk    0     dc {vt}                                              ; well on VTUNE
XVK    tk    wk    tk    0     sg13_hv_svaricap w=9.74u l=0.8u Nx=10     ; largest finger, 78 um^2

*------------------------------------------------------------------- PMOS varactor, as in vco_var
VTP    tp    0     dc 1.2 ac 1                                          ; channel and well on the tank
VGP    gp    0     dc {vt}                                              ; gate on VTUNE
XVP    tp    gp    tp    tp    sg13_lv_pmos  w=60u   l=0.5u  ng=24     ; one side of vco_var

.control
set num_threads=1
let k = 0
while k < 12
  * 12 points, 0 to 1.08 V
  let v = k * 0.09818
  alterparam vt = $&v
  reset
  ac lin 1 2.4e9 2.4e9
  let ck = imag(-i(VTK)) / (2 * pi * 2.4e9) * 1e15
  let cp = imag(-i(VTP)) / (2 * pi * 2.4e9) * 1e15
  echo "vtune $&v V: kit varicap $&ck fF, pmos varactor $&cp fF"
  destroy all
  let k = k + 1
end
.endc
.end
