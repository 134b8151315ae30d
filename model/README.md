# Phase-domain model (not built yet)

One Python file, planned in the architecture (section Model), not written yet; signoff/pending
lists its rows. Rules that it must keep, from the project's review table (docs/review.md):

- Fractional spur (second review, case 2). The eight phases' spacing errors cause the fractional
  spur. The model bench characterises the per-phase delays of ring, phase buffers and selector
  with a short fixed-seed mismatch run at the corner, and reports the worst sample's spur at k = 1,
  not only the nominal one.
- Lock window (second review, case 3): 400 ps nominal, as lockdet.
- Relock rows step the ratio within the band that the search chose for the starting ratio, up to
  the 6% band-search threshold of the logic (second review, case 1), not each ratio in its own band.
