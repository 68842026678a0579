* divm: TSPC programmable divide-by-M, M = 4 + 2 m1 + m0 (4..7), Vaucher's modular form.
* Two tspc_div23 cells: the first (clocked by clk) swallows one clk period a cycle when m0 = 1;
* the second (clocked by the first's output) swallows one of its periods, two clk periods, when
* m1 = 1. The second cell's output is high for one period of the first cell's output in each
* divided cycle and is both the first cell's mod input and div: its rising edge is the divided clock.
* m1, m0 are static levels 0..vdd. Needs the leaf netlist tspc_div23 and the kit's standard cells.
.subckt divm clk m1 m0 div vdd vss
X1 clk divi m0 f1 vdd vss tspc_div23
X2 f1 vdd m1 divi vdd vss tspc_div23
* output buffer: div's edge as fast as ref's into the detector, dlf_phase, fvc and logic, so that
* the two flip-flops of the detector set together (a 200 ps edge left 30 to 60 ps of width mismatch)
Xbuf div divi vdd vss sg13g2_buf_16
.ends divm
