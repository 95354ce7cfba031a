* low-voltage switch MOSFET on-resistance and leakage
* ============================================================================
* switch_sweep.sp  --  sg13_lv_pmos and sg13_lv_nmos switch operating points
* ============================================================================

.include @HEADER@
.temp @TEMP@

* Cold leakage is a few pA, near the default abstol, so abstol is lowered.
.option reltol=1e-6 abstol=1e-18

.param length    = @LENGTH@
.param width     = @WIDTH@
.param diffusion = @DIFFUSION@
.param junction  = {width*diffusion}
.param perimeter = {2*(width+diffusion)}

* ============================================================================
* PMOS series switch, on, source at the IREF pin voltage
* ============================================================================

vpin        pin  0     dc @PIN@
vpbody1     pb1  0     dc @SUPPLY_1@
vpbody2     pb2  0     dc @SUPPLY_2@
vpbody3     pb3  0     dc @SUPPLY_3@
vpdrain1    pd1  0     dc @PIN_DRAIN@
vpdrain2    pd2  0     dc @PIN_DRAIN@
vpdrain3    pd3  0     dc @PIN_DRAIN@
xpseries1   pd1  0     pin   pb1  sg13_lv_pmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xpseries2   pd2  0     pin   pb2  sg13_lv_pmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xpseries3   pd3  0     pin   pb3  sg13_lv_pmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}

* ============================================================================
* NMOS shunt switch, on, gate at the supply
* ============================================================================

vngate1     ng1  0     dc @SUPPLY_1@
vngate2     ng2  0     dc @SUPPLY_2@
vngate3     ng3  0     dc @SUPPLY_3@
vndrain1    nd1  0     dc @DROP@
vndrain2    nd2  0     dc @DROP@
vndrain3    nd3  0     dc @DROP@
xnshunt1    nd1  ng1   0     0    sg13_lv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xnshunt2    nd2  ng2   0     0    sg13_lv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xnshunt3    nd3  ng3   0     0    sg13_lv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}

* ============================================================================
* Off leakage, Vgs = 0
* ============================================================================

vleaksupply ls   0     dc @LEAK@
vpoffdrain  lpd  0     dc 0
vnoffdrain  lnd  0     dc @LEAK@
xpoff       lpd  ls    ls    ls   sg13_lv_pmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}
xnoff       lnd  0     0     0    sg13_lv_nmos w={width} l={length} ng=1 as={junction} ad={junction} ps={perimeter} pd={perimeter}

* ============================================================================
* Operating point
* ============================================================================

.control
op
echo "SWITCH pmos_series @SUPPLY_1@ $&i(vpdrain1)"
echo "SWITCH pmos_series @SUPPLY_2@ $&i(vpdrain2)"
echo "SWITCH pmos_series @SUPPLY_3@ $&i(vpdrain3)"
echo "SWITCH nmos_shunt @SUPPLY_1@ $&i(vndrain1)"
echo "SWITCH nmos_shunt @SUPPLY_2@ $&i(vndrain2)"
echo "SWITCH nmos_shunt @SUPPLY_3@ $&i(vndrain3)"
echo "SWITCH pmos_off @LEAK@ $&i(vpoffdrain)"
echo "SWITCH nmos_off @LEAK@ $&i(vnoffdrain)"
.endc
.end
