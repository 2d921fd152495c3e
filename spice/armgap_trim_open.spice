.subckt armgap_trim_open VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF PG_AMP PG FB INN

XPDCTL VDD VSS PD PDI PDB bg_pdctl
XMIRROR VDD VSS VM PG D1 D2 VR IB PDB PDI NB bg_mirror
XSENSE VM VSS D1 D2 VA VB S PDI PG NB bg_sense
XCORE VA VB VR VRT E3 VSS bg_core_trim
XAMP VM VSS D2 S PG_AMP PG PDI bg_amp
XSTART VDD VSS PG NB PDI bg_startup
XCURV VM VSS PG NB VRT PDI bg_curv
XTRIM VDD VSS VR VRT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VT bg_trim
XBUFFER VDD VSS VT INN VREF IB PDI PDB bg_buffer
XDIVIDER VREF FB VSS bg_divider
.ends armgap_trim_open
