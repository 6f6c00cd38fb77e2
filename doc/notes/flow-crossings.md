# Flow: words that cross between fb and the reference through logic

## What was seen

In the first runs of the flow bench, the worst setup paths at the slow corner all crossed between the fb domain and the inverted reference, timed in the in-lock view where the crossing has half a reference period less 1 ns (4 ns):

| Path | Slack at slow (ns) |
|---|---|
| edge_phase (fb) to the LMS offsets (offset_acc) | -13.9 |
| edge_residue (fb) to the LMS gain (gain_acc) | -10.6 |
| edge_residue (fb) to lock_detect (corr_ok, lock, corr_sum) and the LMS residue mean | -5.5 |
| LMS offsets (offset_acc) to offset1_fb to offset3_fb | -6.2 |

## Cause

The plan hands r and k over from registers loaded on fb's rising edge, but the reference side uses edge_residue and edge_phase straight in its arithmetic: the zero-mean data, the gain step, the four offset steps, their range check and the correlation all sit between the fb register and the reference register. That is 14 to 18 ns at the slow corner, against the 4 ns the crossing has in lock. The other way, lms_dtc's dtc_offset1 to dtc_offset3 are combinational (a 26-bit difference and a clamp from offset_acc), so the fb domain samples that logic, not a register.

## Fix (RTL, not applied yet)

Capture edge_residue and edge_phase in plain registers on the inverted reference, and delay early and late by the same cycle so each decision stays paired with its own residue. Register dtc_offset1 to dtc_offset3 inside lms_dtc before they leave for the fb domain. Every crossing is then one register to another, about 1 ns at the slow corner. The LMS then acts one reference cycle later, which the model must carry.
