* divm: TSPC programmable divide-by-M, M = 4 + 2 m1 + m0 (4..7), Vaucher's modular form.
* Two tspc_div23 cells: the first (clocked by clk) swallows one clk period a cycle when m0 = 1;
* the second (clocked by the first's output) swallows one of its periods, two clk periods, when
* m1 = 1. The second cell's output is high for one period of the first cell's output in each
* divided cycle and is both the first cell's mod input and div: its rising edge is the divided clock.
* m1, m0 are static levels 0..vdd. Needs the leaf netlist tspc_div23.
.subckt divm clk m1 m0 div vdd vss
X1 clk div m0 f1 vdd vss tspc_div23
X2 f1 vdd m1 div vdd vss tspc_div23
.ends divm
