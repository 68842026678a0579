# Loop transfer function: the holding node between pt and p1

What failed: the model bench's first transfer function ran ahead of the behavioural model's own
step response at N = 28, tt, band 24, code 20: the largest difference was 10.0 % of a 200 ps
reference step (edge 12), and its closed-loop bandwidth read 2.84 MHz.

Cause: the numpy cycle held the oscillator's control at its value before pt for the first part of
the cycle and at its value after p1 for the rest. pt shares the pump's charge between Cs and Ch,
and only p1, about 1.5 ns later, shares Ch with Cf, which holds Cc's old voltage and so halves the
step. For those 1.5 ns (0.19 of a cycle at tt) the ring runs on the whole proportional step, which
the cycle left out. The first edge after the step moved by 4.2 ps in numpy and by 5.4 ps in the
model.

Fix: the cycle takes the control at three values, before pt, after pt and after p1, with the
middles of pt and p1 from the measured phases (0.167 and 0.359 of a cycle at tt). The step
response then agreed within 1.04 % at tt (edge 14), but within 4.76 % at ss_hot (edge 18).

Second cause: at ss_hot the switches' 357 ohm leave p2 (1.9 ns against a time constant of 0.9 ns
with Cf and Cc in series) about 12 % short of a whole share, and pt about 3 % short. Cf then keeps
part of the proportional step into the next p1, so the loop runs faster than whole shares give.

Second fix: each share leaves exp(-t / (ron Cser)) of the two nodes' difference, with ron the
filter's measured switch resistance and t the phase's measured length, as the behavioural filter
does. The step responses agree within 0.90 % at tt and 0.60 % at ss_hot (the two runs' parameters
by hand through step_check), and the trimmed loop reads 3.54 MHz at N = 28 at tt. A plan with ron
= 0 and no delay_p1 gives the old figures, so the tables of loop_tf.main() are unchanged.
