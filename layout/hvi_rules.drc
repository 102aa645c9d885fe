# Placement of hvi (75/20) against diffusion and taps, from the SKY130 periphery
# rules (hvdifftap.21 to .23), which the kit's KLayout deck sky130A_mr.drc does not
# check. Run by measure/layout_rules.py:
#   klayout -b -r layout/hvi_rules.drc -rd input=X.gds -rd report=X.lyrdb -rd top_cell=NAME

source($input, $top_cell)
report("hvi against diffusion and taps", $report)

diff = input(65, 20)
tap = input(65, 44)
hvi = input(75, 20)

difftap = diff.or(tap)
marked = difftap.interacting(hvi)

# every diffusion or tap that hvi touches lies wholly inside it ...
marked.not(hvi).output("hvdifftap.21", "hvdifftap.21: diff or tap straddles hvi")
# ... at least 0.18 um from its edge
hvi.enclosing(marked, 0.18, euclidian).output("hvdifftap.22", "hvdifftap.22: min. enclosure of diff or tap by hvi: 0.18 um")
# and diffusion or tap that hvi does not mark keeps 0.18 um from it
difftap.not_interacting(hvi).separation(hvi, 0.18, euclidian).output("hvdifftap.23", "hvdifftap.23: min. spacing of diff or tap to hvi: 0.18 um")
