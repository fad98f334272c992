* Double injection at 0.1 and 1.2 uA
* The deck sets driver and load to the node names on each side of Vinj.
.control
set wr_singlescale
set wr_vecnames
foreach level 0.1u 1.2u
  alterparam iin = $level
  alterparam va = 1
  alterparam ia = 0
  reset
  op
  wrdata state_$level v(out) v(xrx.xtrim.sense) v(in) v(vdd)
  ac dec 40 100 10Meg
  wrdata loop_v_$level v($driver) v($load)
  alterparam va = 0
  alterparam ia = 1
  reset
  ac dec 40 100 10Meg
  wrdata loop_i_$level i(vinj)
end
.endc
