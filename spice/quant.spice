* Preamplifier, StrongARM latch and NAND SR latch
.subckt quant inp inn clk d db vdd vss
xpreamp inp inn preampp preampn vdd vss preamp
xlatch preampp preampn clk latchp latchn vdd vss latch
xhold latchn latchp d db vdd vss srlatch
.ends
