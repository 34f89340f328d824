osc bench placeholder
Vdd vdd 0 {vdd}
Xo vdd 0 0 0 0 0 0 0 0 clk osc
X1 q clk 0 0 vdd 0 sg13g2_dfrbpq_1
.control
set num_threads=1
tran 1n 10n
echo "freq_khz = 1"
.endc
.end
