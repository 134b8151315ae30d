# Logic (not built yet)

`drumbeat_ctrl`, in SystemVerilog and clocked by the reference, is planned in the architecture
(section Logic) and is not written yet; signoff/pending lists it. Rules that it must keep, beyond
the architecture's, from the project's review table (docs/review.md):

- Ratio writes within a band (second review, case 1). The band search keeps the chosen band's
  centre count (fdiv against ref at vctrl = vdd/2). When a new ratio's target lies more than 6%
  from that centre, the logic starts a band search at once, with vctrl preset; otherwise it leaves
  vctrl alone and opens the relock window (design review F4). A band spans about ±8% over the
  control window, so six legal 1/8 steps at N = 8 (+9.4%) would otherwise push vctrl out of the
  window while lock stays set.
- Lock window (second review, case 3). `lockdet` reports in-window cycles for an error within
  400 ps nominal (never below 250 ps over corners and mismatch), as circuits/lockdet.spice does;
  lock is 32 consecutive in-window cycles. The logic and the model use that same window.
