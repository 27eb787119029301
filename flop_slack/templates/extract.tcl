# Magic script for one cell, filled in by flop_slack/extract.py
crashbackups stop
drc off
load @CELL@
select top cell

# C-only pass
cd {@CONLY@}
extract path {@CONLY@}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {@CONLY@/@CELL@.spice}

# Resistance pass
cd {@RC@}
extract path {@RC@}
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -o {@RC@/@CELL@.spice}

quit -noprompt
