.subckt armgap_open VDD VSS PD VREF PG_AMP PG INN

XPDCTL VDD VSS PD PDI PDB bg_pdctl
XMIRROR VDD VSS VM PG D1 D2 VR IB PDB PDI NB bg_mirror
XSENSE VM VSS D1 D2 VA VB S PDI PG NB bg_sense
XCORE VA VB VR VSS bg_core
XAMP VM VSS D2 S PG_AMP PG PDI bg_amp
XSTART VDD VSS PG NB PDI bg_startup
XBUFFER VDD VSS VR INN VREF IB PDI PDB bg_buffer
.ends armgap_open
