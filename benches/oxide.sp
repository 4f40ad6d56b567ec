rufwakevco oxide: peak thin-oxide voltages with the core at the deck's top level, codes 0, 5, 7
*==============================================================================
* oxide.sp                  Thin-oxide stress, bank switches and varactor
*==============================================================================

*------------------------------------------------------------------- parameters
.param b0v=0 b1v=0 b2v=0

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
IREF   vdd   ibias 50u

*------------------------------------------------------------------- drivers
VENB   enb   0     0                                                    ; enabled from t = 0
XDEN   en    enb   vdd   0     sg13g2_inv_1
VB2B   b2b   0     {vdd*(1-b2v)}
VB1B   b1b   0     {vdd*(1-b1v)}
VB0B   b0b   0     {vdd*(1-b0v)}
XDB2   b2    b2b   vdd   0     sg13g2_inv_1
XDB1   b1    b1b   vdd   0     sg13g2_inv_1
XDB0   b0    b0b   vdd   0     sg13g2_inv_1
VVT    vtsrc 0     0                                                    ; VTUNE 0: most oxide
RLF    vtsrc vtune 10k                                                  ; loop filter output
CLF    vtune 0     10p

*------------------------------------------------------------------- the macro, flat
XCORE  tp    tn    vtune b2    b1    b0    ibias en    boost nbias vdd   0     vco_core
XCOIL  tp    tn    vdd   0     vco_coil
XOS    en    boost vdd   0     vco_oneshot
XBUF   tp    tn    outp  outn  nbias en    vdd   0     vco_buf
XWP    tp    0     ddnwpsub  w=24.7u  l=3.12u
XWN    tn    0     ddnwpsub  w=24.7u  l=3.12u
CWLTP  tp    0     3.2f                                                 ; wire loads of ip/rufwakevco.spice
CWLTN  tn    0     3.2f
CWBTP  tp    0     2.8f
CWBTN  tn    0     2.8f
CWOP   outp  0     7.5f
CWON   outn  0     7.5f
CWBST  boost 0     3.7f
CWNB   nbias 0     4.5f
CLP    outp  0     200f                                                 ; mixer LO port
CLN    outn  0     200f
IKICK  tn    tp    pwl(0 0 5p 30m 20p 30m 25p 0)                        ; 0.6 pC, near the final swing

*------------------------------------------------------------------- NBIAS hold
RHOLD  ibias nbias 3k                                                   ; settles in ~10 ns

* vco_core sits at this deck's top level, so that the switch nodes inside it keep a name
* that the extracted, flat core also has (design review D5). Only the B0 unit's nodes keep
* one: the units of a bit are alike, so LVS names none of theirs. B0 is off at code 0.
* RHOLD holds NBIAS's DC at IBIAS, the gate filter's settled state with the tank running,
* as startup.sp does for its final value (design review J8); it carries no DC current.

.control
set num_threads=1
let sw_vgd = 0
let sw_vgs = 0
let var_ox = 0
let pair_vgs = 0
let offmax = 0
foreach c 0 5 7
  let b0 = $c % 2
  let b1 = floor($c / 2) % 2
  let b2 = floor($c / 4) % 2
  alterparam b0v = $&b0
  alterparam b1v = $&b1
  alterparam b2v = $&b2
  reset
  save tp tn vtune b0 b1 b2 nbias xcore.tail xcore.xbank.xs0a.mp xcore.xbank.xs0a.mn
  tran 4p 30n 0 4p
  *------------------------------------------------------------------- B0 switch, when off
  let gd = 0
  let gs = 0
  meas tran g_xs0a max v(b0) from=20n to=30n
  let x = v(xcore.xbank.xs0a.mp) - v(b0)
  meas tran d_xs0a max x from=20n to=30n
  let x = v(xcore.xbank.xs0a.mn) - v(b0)
  meas tran s_xs0a max x from=20n to=30n
  if g_xs0a < 0.5 * @vdd[dc]
    if d_xs0a > gd
      let gd = d_xs0a
    end
    if s_xs0a > gs
      let gs = s_xs0a
    end
  end
  *------------------------------------------------------------------- varactor, pair
  let x = v(tp) - v(vtune)
  meas tran oxp max x from=20n to=30n
  let x = v(tn) - v(vtune)
  meas tran oxn max x from=20n to=30n
  let x = v(tn) - v(xcore.tail)
  meas tran pgs max x from=20n to=30n
  meas tran nbh avg v(nbias) from=20n to=30n
  let nboff = (nbh - v(nbias)[0]) * 1e3
  let ox = oxp
  if oxn > ox
    let ox = oxn
  end
  echo "sw_vgd_v_code$c = $&gd"
  echo "sw_vgs_v_code$c = $&gs"
  echo "var_oxide_v_code$c = $&ox"
  echo "pair_vgs_v_code$c = $&pgs"
  echo "nbias_offset_mv_code$c = $&nboff"
  if abs(nboff) > abs(offmax)
    let offmax = nboff
  end
  if gd > sw_vgd
    let sw_vgd = gd
  end
  if gs > sw_vgs
    let sw_vgs = gs
  end
  if ox > var_ox
    let var_ox = ox
  end
  if pgs > pair_vgs
    let pair_vgs = pgs
  end
end
echo "peak_sw_vgd_v = $&sw_vgd"
echo "peak_sw_vgs_v = $&sw_vgs"
echo "peak_var_oxide_v = $&var_ox"
echo "peak_pair_vgs_v = $&pair_vgs"
echo "nbias_offset_mv = $&offmax"
.endc
.end
