* blk_cellleak: dg_cell sleep leakage with the periphery discharged
* ==========================================================================
*  blk_cellleak.sp   asleep leakage of the storage cell
* ==========================================================================

.include $ROOT/blocks/dg_cell.spice

* one cell in each state, each on its own supply
VONE   VDD1  0  {vdd}
VZERO  VDD0  0  {vdd}

XONE   0 0 0 0 0  VDD1  0  SONE  SBONE   dg_cell
XZERO  0 0 0 0 0  VDD0  0  SZERO SBZERO  dg_cell
.ic v(sone)={vdd}  v(sbone)=0  v(szero)=0  v(sbzero)={vdd}

.control
tran 0.2n 40n
meas tran ione  avg i(vone)  from=20n to=40n
meas tran izero avg i(vzero) from=20n to=40n
meas tran qone  min v(sone)   from=20n to=40n
meas tran qbzero min v(sbzero) from=20n to=40n
meas tran vsup   avg v(vdd1)     from=20n to=40n
let leak_one  = -ione*1e9
let leak_zero = -izero*1e9
let cell_leak_na = max(leak_one, leak_zero)
let hold_pct = 100*min(qone, qbzero)/vsup
echo "cell_leak_na = $&cell_leak_na"
echo "cell_leak_one_na = $&leak_one"
echo "cell_leak_zero_na = $&leak_zero"
echo "hold_pct = $&hold_pct"
.endc

.end
