Clock generator phases, edges and power

vdd vdd 0 {vdd}

* system clock through 50 ohm, 1 ns edges
vclk clksrc 0 pulse(0 {vdd} 5n 1n 1n 49n 100n)
rclk clksrc clk 50

xclkgen clk p1 p1b p2 p2b p1e p1eb p2e p2eb p1k p1kb p2k p2kb p1c p1cb p2c p2cb p1ce p1ceb p2ce p2ceb vdd 0 clkgen

* switch gate and wire load estimate, 1 pF per output
cp1 p1 0 1p
cp1b p1b 0 1p
cp2 p2 0 1p
cp2b p2b 0 1p
cp1e p1e 0 1p
cp1eb p1eb 0 1p
cp2e p2e 0 1p
cp2eb p2eb 0 1p
cp1k p1k 0 1p
cp1kb p1kb 0 1p
cp2k p2k 0 1p
cp2kb p2kb 0 1p
cp1c p1c 0 1p
cp1cb p1cb 0 1p
cp2c p2c 0 1p
cp2cb p2cb 0 1p
cp1ce p1ce 0 1p
cp1ceb p1ceb 0 1p
cp2ce p2ce 0 1p
cp2ceb p2ceb 0 1p

.control
set num_threads=1
echo "clkgen: ten clock periods"
* A 100 ps step holds every time within 10 ps of a 20 ps step at half the CPU.
tran 10p 1060n 0 100p

* set the thresholds from the supply
let vtop = v(vdd)[0]
let vmid = vtop * 0.5
let vten = vtop * 0.1
let vninety = vtop * 0.9
set vm = "$&vmid"
set v10 = "$&vten"
set v90 = "$&vninety"

* skip nine periods, then take phase 1 from the clock rise at 905 ns
* Every helper measurement is sent to /dev/null so that only the figures
* below appear as name = number lines.
echo "clkgen: phase timing"
meas tran p2_fall when v(p2)=$vm fall=1 td=900n > /dev/null
meas tran p1_rise when v(p1)=$vm rise=1 td=900n > /dev/null
meas tran p1e_fall when v(p1e)=$vm fall=1 td=900n > /dev/null
meas tran p1_fall when v(p1)=$vm fall=1 td=900n > /dev/null
meas tran p2_rise when v(p2)=$vm rise=1 td=900n > /dev/null
meas tran p1c_fall when v(p1c)=$vm fall=1 td=900n > /dev/null
meas tran p1k_rise when v(p1k)=$vm rise=1 td=900n > /dev/null
meas tran p1k_fall when v(p1k)=$vm fall=1 td=900n > /dev/null
meas tran p1c_rise when v(p1c)=$vm rise=1 td=$&p1k_fall > /dev/null
meas tran p1e_rise when v(p1e)=$vm rise=1 td=900n > /dev/null

* take phase 2 from its own rise
meas tran p2c_fall when v(p2c)=$vm fall=1 td=$&p2_rise > /dev/null
meas tran p2k_rise when v(p2k)=$vm rise=1 td=$&p2_rise > /dev/null
meas tran p2k_fall when v(p2k)=$vm fall=1 td=$&p2_rise > /dev/null
meas tran p2c_rise when v(p2c)=$vm rise=1 td=$&p2k_fall > /dev/null
meas tran p2e_fall2 when v(p2e)=$vm fall=1 td=$&p2_rise > /dev/null
meas tran p2_fall2 when v(p2)=$vm fall=1 td=$&p2_rise > /dev/null
meas tran p1_rise2 when v(p1)=$vm rise=1 td=$&p2_rise > /dev/null
meas tran p2e_rise when v(p2e)=$vm rise=1 td=$&p1_fall > /dev/null

* take the early correction complements from the same windows
meas tran p1ce_fall when v(p1ce)=$vm fall=1 td=900n > /dev/null
meas tran p1ce_rise when v(p1ce)=$vm rise=1 td=$&p1k_fall > /dev/null
meas tran p2ce_fall when v(p2ce)=$vm fall=1 td=$&p2_rise > /dev/null
meas tran p2ce_rise when v(p2ce)=$vm rise=1 td=$&p2k_fall > /dev/null

* combine the phase figures
let gap_a = p1_rise - p2_fall
let gap_b = p2_rise - p1_fall
let gap_c = p1_rise2 - p2_fall2
let gap_min_ns = min(gap_a, min(gap_b, gap_c)) * 1e9
let early1 = p1_fall - p1e_fall
let early2 = p2_fall2 - p2e_fall2
let early_ns = min(early1, early2) * 1e9
let early_max_ns = max(early1, early2) * 1e9
let erise_ns = max(abs(p1e_rise - p1_rise), abs(p2e_rise - p2_rise)) * 1e9
let td_ns = (p1k_rise - p1_rise) * 1e9
let td2_ns = (p2k_rise - p2_rise) * 1e9
let integrate_ns = (p1c_fall - p1_rise) * 1e9
let integrate2_ns = (p2c_fall - p2_rise) * 1e9
let correct_ns = (p1k_fall - p1k_rise) * 1e9
let correct2_ns = (p2k_fall - p2k_rise) * 1e9
let kgap1 = min(p1k_rise - p1c_fall, p1c_rise - p1k_fall)
let kgap2 = min(p2k_rise - p2c_fall, p2c_rise - p2k_fall)
let kgap_ns = min(kgap1, kgap2) * 1e9
let kfall_ns = min(p1_fall - p1k_fall, p2_fall2 - p2k_fall) * 1e9
let phase_ns = (p1_fall - p1_rise) * 1e9
echo "gap_min_ns = $&gap_min_ns"
echo "early_ns = $&early_ns"
echo "early_max_ns = $&early_max_ns"
echo "erise_ns = $&erise_ns"
echo "td_ns = $&td_ns"
echo "td2_ns = $&td2_ns"
echo "integrate_ns = $&integrate_ns"
echo "integrate2_ns = $&integrate2_ns"
echo "correct_ns = $&correct_ns"
echo "correct2_ns = $&correct2_ns"
let integrate_min_ns = min(integrate_ns, integrate2_ns)
let correct_min_ns = min(correct_ns, correct2_ns)
echo "integrate_min_ns = $&integrate_min_ns"
echo "correct_min_ns = $&correct_min_ns"
echo "kgap_ns = $&kgap_ns"
echo "kfall_ns = $&kfall_ns"
echo "phase_ns = $&phase_ns"

* lead of pce over pc, and pce's rise after pk and pc
let lead1 = p1c_fall - p1ce_fall
let lead2 = p2c_fall - p2ce_fall
let ce_lead_min_ns = min(lead1, lead2) * 1e9
let ce_lead_max_ns = max(lead1, lead2) * 1e9
let ce_gap_min_ns = min(p1ce_rise - p1k_fall, p2ce_rise - p2k_fall) * 1e9
let ce_rise_min_ns = min(p1ce_rise - p1c_rise, p2ce_rise - p2c_rise) * 1e9
echo "ce_lead_min_ns = $&ce_lead_min_ns"
echo "ce_lead_max_ns = $&ce_lead_max_ns"
echo "ce_gap_min_ns = $&ce_gap_min_ns"
echo "ce_rise_min_ns = $&ce_rise_min_ns"

* follow Td from the first clock edge
* The last period gives the final value, and the lock time runs from the
* first clock edge to the rise of the first phase after which every Td stays
* within 0.5 ns of it.
echo "clkgen: lock from the first clock edge"
let td1_all = vector(10)
let td2_all = vector(10)
let rise1_all = vector(10)
let rise2_all = vector(10)
let n = 0
while n < 10
  let edge = n + 1
  meas tran r_one when v(p1)=$vm rise=$&edge > /dev/null
  meas tran k_one when v(p1k)=$vm rise=1 td=$&r_one > /dev/null
  meas tran r_two when v(p2)=$vm rise=$&edge > /dev/null
  meas tran k_two when v(p2k)=$vm rise=1 td=$&r_two > /dev/null
  let rise1_all[n] = r_one
  let rise2_all[n] = r_two
  let td1_all[n] = k_one - r_one
  let td2_all[n] = k_two - r_two
  let n = n + 1
end
let settle_at = 5.5n
let n = 0
while n < 9
  if abs(td1_all[n] - td1_all[9]) > 0.5n
    let settle_at = max(settle_at, rise2_all[n])
  end
  if abs(td2_all[n] - td2_all[9]) > 0.5n
    let settle_at = max(settle_at, rise1_all[n + 1])
  end
  let n = n + 1
end
let td_settle_ns = (settle_at - 5.5n) * 1e9
let lock_periods = (settle_at - 5.5n) / 100n
let td_final_ns = td1_all[9] * 1e9
echo "td_final_ns = $&td_final_ns"
echo "td_settle_ns = $&td_settle_ns"
echo "lock_periods = $&lock_periods"

* check every pair for skew and every output for edge time
echo "clkgen: skew and edges"
let skew_worst = 0
let edge_worst = 0
foreach sig p1 p2 p1e p2e p1k p2k p1c p2c
  set sigb = {$sig}b
  meas tran t_up when v($sig)=$vm rise=1 td=900n > /dev/null
  meas tran t_down when v($sigb)=$vm fall=1 td=900n > /dev/null
  meas tran t_dn when v($sig)=$vm fall=1 td=$&t_up > /dev/null
  meas tran t_bup when v($sigb)=$vm rise=1 td=$&t_down > /dev/null
  let skew_worst = max(skew_worst, max(abs(t_up - t_down), abs(t_dn - t_bup)))
  meas tran e_r trig v($sig) val=$v10 rise=1 td=900n targ v($sig) val=$v90 rise=1 td=900n > /dev/null
  meas tran e_f trig v($sig) val=$v90 fall=1 td=900n targ v($sig) val=$v10 fall=1 td=900n > /dev/null
  meas tran e_br trig v($sigb) val=$v10 rise=1 td=900n targ v($sigb) val=$v90 rise=1 td=900n > /dev/null
  meas tran e_bf trig v($sigb) val=$v90 fall=1 td=900n targ v($sigb) val=$v10 fall=1 td=900n > /dev/null
  let edge_worst = max(edge_worst, max(max(e_r, e_f), max(e_br, e_bf)))
end
let skew_ns = skew_worst * 1e9
let edge_ns = edge_worst * 1e9
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"

* average over two whole periods
echo "clkgen: supply power"
let psupply = -v(vdd) * i(vdd)
meas tran p_avg avg psupply from=800n to=1000n > /dev/null
let power_mw = p_avg * 1e3
echo "power_mw = $&power_mw"
.endc
.end
