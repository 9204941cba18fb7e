# The seed paper's Tech2 example (Echelon, a multi-layer area router for CMOS
# custom cells; sections "Non-uniform Grid" and the experimental results' Tech2
# paragraph): a 2-metal CMOS process in design units, three routing layers, a
# routing problem 300 units wide. The paper states: poly track width 8 and
# track spacing 4, metal2 track width 9 and track spacing 6; uniform grid
# 300 / (9 + 6) = 20 lines, 60 tracks; non-uniform 300 / (8 + 4) = 25 poly
# lines and 67 tracks (17 lines of capacity 3, 8 of capacity 2). Its Table 1
# (the rules) did not survive in the text; every other value below is riglet's
# choice, with the reason beside it.
unit: du
grid: 1              # design units are the manufacturing grid
extent: 300          # track centres in [0, 300)
# The paper's "track width + track spacing" puts a full landing on every track
# (8 + 4 = a poly contact's landing and the poly space): riglet's cut-to-cut
# track spacing.
spacing: cut-to-cut
stack:
  layers:
    # poly: width 4 = the contact size (chosen: lambda rules draw poly as wide
    # as a contact, 2 lambda = 4 units); space 4 (paper).
    - {name: poly, width: 4, space: 4, direction: vertical}
    # metal1: not in the text. Figure 9's capacities leave at least two tracks
    # on each of the 25 poly lines while metal2 (pitch 15) can hold at most 20,
    # so metal1 has a track on every poly line: track 8 + space 4, the poly
    # pitch (chosen). Width 6 = 3 lambda (chosen).
    - {name: metal1, width: 6, space: 4, direction: horizontal}
    # metal2: track 9 + space 6 (paper); width 6 = 3 lambda (chosen).
    - {name: metal2, width: 6, space: 6, direction: vertical}
  cuts:
    # contact 4 (2 lambda) with 2 units of poly and of metal1 around it: the
    # poly track width 8 of the paper (chosen to match it); cut space 4 (chosen).
    - {name: contact, below: poly, above: metal1, size: 4, space: 4, enc_below: 2, enc_above: 2}
    # via: 9 = 5 + 2 x 2 is the split of the paper's metal2 track width with the
    # contact's enclosure of 2 (chosen); metal1 encloses the via by 1 so that
    # metal1's track stays 8 wide (chosen: a metal1 track on every poly line,
    # as above); cut space 4 (chosen).
    - {name: via, below: metal1, above: metal2, size: 5, space: 4, enc_below: 1, enc_above: 2}
# Why the non-uniform count is below the paper's 67 with these values: the
# paper's metal2 pattern 3, 3, 2 puts metal2 tracks on two consecutive poly
# lines (12 apart, metal2 pitch 15), so one of them sits 3 units off its
# metal1 line; with cut-to-cut spacing the metal1 landing of a via there comes
# 1.5 units from the next line's metal1 landing (space 4), and the previous /
# next reference-track conditions refuse it. riglet gets metal2 on every other
# line (13 tracks).
