# DAC array plate contacts too close to the MiM cap

The first drawn sar_dac_array passed LVS and KLayout's DRC, but Magic's DRC reported 2014 errors "MiM cap spacing to via2 < 0.1um (capm.8 - via2.4)", one at every unit (`signoff run signoff/sar_dac_array.toml --only drc,lvs,pex`).

## Cause

Each unit's via2 sat in the met3 tab south of its capm, with the cut 0.11 um from the capm edge. Magic reads the 0.2 um cut as a contact 0.04 um larger on every side and checks the 0.1 um spacing from that, so the contact was 0.07 um from the capm. KLayout's deck has no such rule for via2.

## Fix

The cut was moved to 1.0 um below the unit's centre, 0.15 um from the capm, and the tab to 1.19 um below the centre to hold it with its met3 enclosure. The tab needs 1.34 um from the next capm (capm.11), so the pitch grew from 3.25 to 3.3 um. The tab has since grown again to cover the edge of the bus shield (see the note "DAC array buses coupled to the top plate").
