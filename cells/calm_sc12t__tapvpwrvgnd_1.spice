* calm_sc12t__tapvpwrvgnd_1 schematic
.subckt calm_sc12t__tapvpwrvgnd_1 VGND VPWR
.ends
