* CHIBIQ bench drive

* supply, common mode and clock through their source impedances
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 100
* The clock stands high at the operating point and first falls at 50 ns: the same edges as a
* 0-to-VDD pulse that rises at 0, less that first rise. Started low, the operating point with the
* boosted lines' floating boot capacitors fell back to ngspice's transient operating point at some
* codes and did not end at one (design failure notes).
vclksrc clksrc 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clksrc clk 50

* clear for the first microsecond
vclrsrc clrsrc 0 pwl(0 {vdd} {tclr} {vdd} {tclr+1n} 0)
rclr clrsrc clr 1k

* trim code
vt4 t4src 0 {vdd*(floor(code/16)%2)}
vt3 t3src 0 {vdd*(floor(code/8)%2)}
vt2 t2src 0 {vdd*(floor(code/4)%2)}
vt1 t1src 0 {vdd*(floor(code/2)%2)}
vt0 t0src 0 {vdd*(code%2)}
rt4 t4src trim4 1k
rt3 t3src trim3 1k
rt2 t2src trim2 1k
rt1 t1src trim1 1k
rt0 t0src trim0 1k

* differential input around VCM through 1 kohm a side
einp inpsrc vcmsrc vin 0 0.5
einn innsrc vcmsrc vin 0 -0.5
rinp inpsrc inp 1k
rinn innsrc inn 1k

* filter and the next stage's sampling capacitors
xdut vdd 0 clk vcm inp inn outp outn trim4 trim3 trim2 trim1 trim0 clr chibiq
cloadp outp 0 0.5p
cloadn outn 0 0.5p
