# cp: the dummy-node buffer could not carry the pump current

The dummy-node buffer holds vdum at vs, so that a source steered away from vs keeps its drain at
the same voltage and the switch-over shares no charge. Whenever one source is on and the other is
idle, the idle one's whole current goes through vdum, and the buffer must sink or source it.

**What failed.** We opened the buffer at its feedback inputs (MBN2 and MBP6, Middlebrook's double
injection, the cp bench's dummy-node deck) with both sources idle, with up held on and with dn held
on. With that deck (as committed in d9080ed) on the netlist of commit d8836da at tt the buffer
crossed one near 25 MHz with 44 to 57 deg, the lowest (44.0 deg) at vs = 0.2 vdd, code 0, dn on. At
code 16 it could not hold vdum with one source on: vdum sat 185 mV below vs (up on) and 785 mV above
it (dn on) at 0.2 vdd, and at 0.8 vdd up on pulled vdum 848 mV down. The loop gain there was 0.02 to
0.08, so no margin could be read. Its output mirrors were 1:1, so each half could deliver at most
its 20 uA tail, 40 uA in all with vs mid-range and 20 uA at either end, where one input pair is off.
The largest pump current is 134.5 uA (code 31, tt).

**Cause.** Output stage sized for the tail current, not for the pump current.

**What we tried.**

| Buffer (tt unless stated) | Worst margin | Idle offset at 0.2 / 0.8 vdd | Pair charge at 0.2 vdd |
| --- | --- | --- | --- |
| as at d8836da: 20 uA tails, 1:1, 20u/2u mirrors, 1 pF | 44.0 deg, none with one source on | +7.6 / -18.0 mV | 2.56 fC |
| 1:8 outputs of the same 20u/2u units, 5.5 pF | 13 to 28 deg | | |
| 40 uA tails, 1:4, 20u/0.5u and 10u/0.5u mirrors, 5.5 pF | 64.2 deg (ss_hot and ff_cold, code 31 at tt) | +18.8 / -28.1 mV (-37 at ss_hot) | 4.11 fC |
| the same with low-voltage cascodes on every mirror | 54 deg | +4.5 / -6.2 mV | 2.23 fC |
| cascoded, 1:6 outputs, 5.5 pF | 36.1 deg at ff_cold | +2.2 / -4.1 mV at ff_cold | |
| cascoded, 1:6 outputs, 14 pF (the fix) | see below | | |

The long 20u/2u mirrors put a pole near the crossing once their outputs were scaled up, so the
mirrors went to 0.5 um. Short mirrors have strong drain-induced barrier lowering in this kit, and
at either end of vs the output devices see about 0.24 V against their diodes' 0.4 V, which more than
doubled the idle offset. Charge sharing at the switch-over follows the offset, so the pump's pulse
pair at 0.2 vdd went from 2.56 to 4.11 fC. Low-voltage cascodes (gates on vcn, and on a new vcp from
a long pmos diode like MNV) hold each mirror's Vds at its diode's and brought the offset below the
original. With 1:4 outputs the buffer still lost its loop gain at ss_hot, vs = 0.8 vdd, code 31, dn
held on: vdum rose about 100 mV while the nmos pair alone sank the current. We read this as the
pair's gate standing so far above its drain (vdd less the pmos diode's drop) that it left
saturation, which was not checked device by device. With 1:6
outputs the same case holds vdum 71 mV above vs with 142 deg. The larger output lowered the margin
with vs mid-range, where both halves drive: 36.1 deg at ff_cold, crossing near 105 MHz. A 14 pF
CD brought the crossing to 55 MHz and the margin to 57.0 deg (10 pF gave 49.1 deg).

**Fix.** Tails 40 uA, outputs 1:6 (up to 240 uA from either half), every mirror of 20u/0.5u
(pmos) and 10u/0.5u (nmos) units with a low-voltage cascode, CD 14 pF. The cp bench at commit
8f162c8 gives the buffer at least 61.4, 65.2 and 57.0 deg at tt, ss_hot and ff_cold over every vs,
code and bias state (`python3 benches/cp.py --corner CORNER`, figure dummy_pm_deg). At tt with both
sources idle vdum sits +4.5, -1.0 and -6.2 mV from vs at 0.2, 0.5 and 0.8 vdd. At code 31 with one
source held on it stays within -68 mV (up on) and +57 mV (dn on) of vs, and a pulse of a few
hundred ps does not get that far on 14 pF (134 uA for 300 ps is 3 mV). The pulse pair's worst
charge is 2.23, 2.90 and 2.34 fC at tt, ss_hot and ff_cold, against 2.56, 2.67 and 2.98 fC in the
datasheet's run of the old buffer (commit 89aa3d6), so it is a little worse at ss_hot only. The
pump's vdd current with both sources idle rose by 0.23, 0.30 and 0.19 mA at vs = 0.2, 0.5 and
0.8 vdd (tt, an operating point of the bench's static deck on both netlists).

**Also met.** With one source held on, the operating point of the 1:4 cascoded buffer at ss_hot (vs
= 0.2 vdd, code 0) failed dynamic gmin, true gmin and source stepping, with NaN in bias_gen's nodes.
A first guess of vdum at vs (.nodeset in the dummy-node and gate decks) gives the intended point
(vdum 3.3 mV above vs in that case). The pump's other benches start with both sources idle, where
the cp bench's operating points converged at every corner without it; the lock benches were not run
with the new buffer.
