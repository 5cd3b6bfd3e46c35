# library path of the testbench: xschem's own devices, then the folder named by HUITILE_SYMBOLS
set XSCHEM_LIBRARY_PATH "$env(HUITILE_SYMBOLS):${XSCHEM_SHAREDIR}/xschem_library/devices"
set netlist_type spice
