# Logic (not built yet)

`drumbeat_ctrl`, in SystemVerilog and clocked by the reference, is planned in the architecture
(section Logic) and is not written yet; signoff/pending lists it. Rules that it must keep, beyond
the architecture's, from the project's review table (docs/review.md):

- Ratio writes within a band (second review, case 1; design review R6, which replaced the
  first rule's 6% from the band's centre). The band search stores the chosen band's counts
  (fdiv against ref) at both ends of the control window. A new ratio whose target lies inside
  both stored ends by a fifth of the band's counted span keeps the band (design review R23):
  the logic leaves vctrl alone and opens the relock window (design review F4). Any other
  legal target starts a band search at once, with vctrl preset. A band spans about ±8% over
  the window, and at ss the top bands only about ±7%, so a rule from the centre count alone
  could leave vctrl outside the window (R6's case: 15 + 4/8 → 14 + 5/8 at ss) while lock
  stays set.
- After it changes the band bits, the band search waits one reference cycle before it counts:
  the ring is within 0.05% of its settled frequency at most 13.2 ns after the bits switch
  (ring bench, figure plate_settle_ns, schematic at tt, ss and ff), and up to 28% off in the
  first 5 ns.
- The start-up sequencer holds rstb low from power-up; without that reset the divider can stay
  stopped.
- The divider's reset is released on a ref edge when the loop closes, so the first phase error
  is set by the design (design review R9).
- Lock window (second review, case 3). `lockdet` reports in-window cycles for an error within
  400 ps nominal (never below 250 ps over corners and mismatch), as circuits/lockdet.spice does;
  lock is 32 consecutive in-window cycles. The logic and the model use that same window.
