* baseline: rest level of the CSA's output, one mismatch sample a run

* Detector, load and bias sink. The trim capacitors carry no current at rest, so OUT's rest level does not
* depend on the trim code, and the testbench holds code 0 instead of calibrating
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Cdetector in 0 5p
Cload out 0 1p
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Xdut in out ibias trim3 trim2 trim1 trim0 vdd 0 csa

* Shunt every node by 100 TOhm. Without it the operating point of mismatch sample 5 finds no start, and
* ngspice stops on a singular matrix at the load filter's inner nodes. Sample 7 gives the same OUT to 1 uV
* with and without the shunt
.option rshunt=1e14

.control
* Take OUT at rest in mV, with Q1's Vbe and the follower's Vgs that set it
op
let baseline = v(out) * 1e3
let q1_vbe = v(in)
let follower_vgs = v(xdut.a) - v(out)
echo "baseline = $&baseline"
echo "q1_vbe = $&q1_vbe"
echo "follower_vgs = $&follower_vgs"
.endc
.end
