# Phase-domain model (not built yet)

One Python file, planned in the architecture (section Model), not written yet; signoff/pending
lists its rows. Rules that it must keep, from the project's review table (docs/review.md):

- Fractional spur (second review, case 2). The eight phases' spacing errors cause the fractional
  spur. The model bench characterises the per-phase delays of ring, phase buffers and selector
  with a short fixed-seed mismatch run at the corner, and reports the worst sample's spur at k = 1,
  not only the nominal one.
- Lock window (second review, case 3): 400 ps nominal, as lockdet.
- Relock rows (design review R6, second review case 1) step the ratio only where the logic keeps
  the band: a target more than 3% inside both of the band's stored ends (its frequencies at the
  ends of the control window), not each ratio in its own band.
- Lock time (design review R9) starts from the worst phase error that the logic's loop closing
  leaves (the divider's reset released on a ref edge), and the bench says which that is.
