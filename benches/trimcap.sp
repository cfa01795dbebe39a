Trim array testbench
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vcm_src vcm_in 0 {vdd/2}
rvcm vcm_in vcm 10

* Drive the code bits through 1 kohm
vt0 t0_in 0 0
vt1 t1_in 0 0
vt2 t2_in 0 0
vt3 t3_in 0 0
vt4 t4_in 0 0
rt0 t0_in t0 1k
rt1 t1_in t1 1k
rt2 t2_in t2 1k
rt3 t3_in t3 1k
rt4 t4_in t4 1k

* Drive drv, hold top at VCM and read its current
vdrv drv_in 0 {vdd/2} ac 1
rdrv drv_in drv 10
vtop top 0 {vdd/2}
xarray top drv vcm t0 t1 t2 t3 t4 vdd 0 trim_array

* Drive top on a second copy to find its parasitic
vtop_b top_in_b 0 {vdd/2} ac 1
rtop_b top_in_b top_b 10
vdrv_b drv_b 0 {vdd/2}
xarray_b top_b drv_b vcm t0 t1 t2 t3 t4 vdd 0 trim_array

.control
set num_threads=1
let omega = 2*pi*2.5meg
let ceff = vector(32)
let cdrv = vector(32)
let ctop = vector(32)

* Step through every code at 2.5 MHz
echo "Sweeping codes 0 to 31 at 2.5 MHz"
let code = 0
while code < 32
  let rest = code
  foreach bit 0 1 2 3 4
    let level = vdd*(rest - 2*floor(rest/2))
    alter vt{$bit} dc = $&level
    let rest = floor(rest/2)
  end
  ac lin 1 2.5meg 2.5meg
  let c1 = abs(imag(i(vtop)/v(drv)))/omega
  let c2 = abs(imag(i(vdrv)/v(drv)))/omega
  let c3 = abs(imag(i(vtop_b)/v(top_b)))/omega
  set acplot = $curplot
  setplot const
  let ceff[$&code] = {$acplot}.c1
  let cdrv[$&code] = {$acplot}.c2
  let ctop[$&code] = {$acplot}.c3
  destroy $acplot
  let code = code + 1
end

* Compare every step with the mean step
let lsb = (ceff[0] - ceff[31])/31
let step = ceff[0,30] - ceff[1,31]
let step_error = 100*vecmax(abs(step - lsb))/lsb
let monotonic = vecmin(step) gt 0

* Report capacitances in fF
foreach code 0 1 15 16 31
  let c = ceff[$code]*1e15
  echo "c_code{$code}_ff = $&c"
end
let lsb_ff = lsb*1e15
echo "lsb_ff = $&lsb_ff"
echo "step_error_pct = $&step_error"
echo "monotonic = $&monotonic"

* Report parasitics added to drv and top beyond the coupling capacitance
foreach code 0 31
  let pdrv = (cdrv[$code] - ceff[$code])*1e15
  let ptop = (ctop[$code] - ceff[0])*1e15
  echo "cpar_drv_code{$code}_ff = $&pdrv"
  echo "cpar_top_code{$code}_ff = $&ptop"
end
.endc
.end
