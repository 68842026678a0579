# pfd: a div edge before enable paired the detector with the wrong reference edge

What failed: the first pfd bench run at tt gave net_m1000_ps = -979 for div 1 ns early (every other
offset within 4 ps of ideal), and up fell before it rose in the measured cycle.

Cause: the bench released en at 1.05 ns while the first div edge of that instance came at 1.0 ns.
The detector missed it, so up ran from the first ref edge to the next div edge, 7 ns later, and
stayed in that pairing: the "-1 ns" case was really a "+7 ns" case. The circuit was right; the
stimulus was not.

Fix: the first ref edge is at 3 ns in benches/pfd.py and benches/dlf_phase.py, so every div edge of
every offset comes after en rises, and each bench checks that each measured pulse rises before it
falls within half a cycle (else it fails). After the fix net_m1000_ps = -1001.0 at tt.
