rufwakevco power: steady-state supply power after the one-shot, VTUNE 0.54 V, end codes
*==============================================================================
* power.sp                  Supply power after the one-shot
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- parameters
.param bv=0

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
IREF   vdd   ibias 50u                                                  ; counted in the power

*------------------------------------------------------------------- drivers
VENB   enb   0     0                                                    ; enabled from t = 0
VDRV   vdrv  0     {vdd}                                                ; the receiver's logic supply
XDEN   en    enb   vdrv  0     sg13g2_inv_1                             ; standard-cell output
VBB    bb    0     {vdd*(1-bv)}
XDB2   b2    bb    vdrv  0     sg13g2_inv_1
XDB1   b1    bb    vdrv  0     sg13g2_inv_1
XDB0   b0    bb    vdrv  0     sg13g2_inv_1
VVT    vtsrc 0     0.54                                                 ; mid-tune
RLF    vtsrc vtune 10k                                                  ; loop filter output
CLF    vtune 0     10p

*------------------------------------------------------------------- macro, load
XDUT   vdd   0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco
CLP    outp  0     200f                                                 ; mixer LO port
CLN    outn  0     200f
IKICK  xdut.tn xdut.tp pwl(0 0 5p 30m 20p 30m 25p 0)                    ; 0.6 pC kick

*------------------------------------------------------------------- NBIAS hold
RHOLD  ibias xdut.nbias 3k                                              ; settles in ~10 ns

* The drivers draw from their own supply, so the row counts the macro and its reference.
* RHOLD holds NBIAS's DC at IBIAS, the gate filter's settled state with the tank running,
* as startup.sp does for its final value (design review J8); it carries no DC current.

.control
set num_threads=1
save vdd#branch xdut.tp xdut.tn xdut.nbias
let pmax = 0
let offmax = 0
foreach c 0 7
  if $c eq 0
    alterparam bv = 0
  else
    alterparam bv = 1
  end
  reset
  tran 4p 40n 0 4p
  meas tran idd avg vdd#branch from=30n to=40n
  meas tran vkpp pp v(xdut.tp) from=30n to=40n
  meas tran nbh avg v(xdut.nbias) from=30n to=40n
  let nboff = (nbh - v(xdut.nbias)[0]) * 1e3
  let vsup = @vdd[dc]
  let p = -idd * vsup * 1e3
  let vtank = vkpp
  set p_s = "$&p"
  echo "p_code{$c}_mw = $&p"
  echo "vtp_pp_code{$c}_v = $&vtank"
  echo "nbias_offset_mv_code{$c} = $&nboff"
  set off_s = "$&nboff"
  destroy all
  if $p_s > pmax
    let pmax = $p_s
  end
  if abs($off_s) > abs(offmax)
    let offmax = $off_s
  end
end
echo "p_mw = $&pmax"
echo "nbias_offset_mv = $&offmax"
.endc
.end
