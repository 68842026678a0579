* Coedra behavioural model: dlf_phase, the filter's phases, XSPICE digital.
* The transistor cell's structure, gate for gate at the level of its timing:
*   idle = not (up or dn)                         rises when the detector's reset ends
*   q    = flip-flop clocked by idle, d = ref     (tff): a reset that ends after ref falls starts nothing
*   s1..s6 = delay chain from q: ts, tpt, tgap1, tp1, tgap2, tp2 (each rising; all fall at once)
*   pt   = s1 and not s2 and idle and q           never while up or dn is high
*   p1   = s3 and not s4 and q
*   p2   = s5 and not s6 and q
*   clr  = s6 delayed by tclr: resets q, which clears the chain
* Phase edges after idle rises: pt rises at tff + ts, falls tpt later; p1 rises tgap1 after that,
* lasts tp1; p2 rises tgap2 after p1 falls, lasts tp2 (each plus one gate, tg).
* div is not used (the detector's reset marks both edges); the port keeps the cell's port order.
* Ports are digital nodes: ref div up dn pt p1 p2.
.subckt dlf_phase_x ref div up dn pt p1 p2 tff=150p ts=300p tpt=1.5n tgap1=200p tp1=2n
+ tgap2=200p tp2=2n tclr=100p tg=20p
aidle [up dn] idle nor_ph
.model nor_ph d_nor(rise_delay={tg} fall_delay={tg})
ast ref idle NULL clr q NULL ff_ph
.model ff_ph d_dff(clk_delay={tff-1p} reset_delay={tg-1p} rise_delay=1p fall_delay=1p ic=0)
as1 q s1 d_ts
as2 s1 s2 d_tpt
as3 s2 s3 d_tgap1
as4 s3 s4 d_tp1
as5 s4 s5 d_tgap2
as6 s5 s6 d_tp2
as7 s6 clr d_tclr
.model d_ts   d_buffer(rise_delay={ts}   fall_delay={tg})
.model d_tpt  d_buffer(rise_delay={tpt}  fall_delay={tg})
.model d_tgap1 d_buffer(rise_delay={tgap1} fall_delay={tg})
.model d_tgap2 d_buffer(rise_delay={tgap2} fall_delay={tg})
.model d_tp1  d_buffer(rise_delay={tp1}  fall_delay={tg})
.model d_tp2  d_buffer(rise_delay={tp2}  fall_delay={tg})
.model d_tclr d_buffer(rise_delay={tclr} fall_delay={tg})
apt [s1 ~s2 idle q] pt and_ph
ap1 [s3 ~s4 q] p1 and_ph
ap2 [s5 ~s6 q] p2 and_ph
.model and_ph d_and(rise_delay={tg} fall_delay={tg})
.ends dlf_phase_x
