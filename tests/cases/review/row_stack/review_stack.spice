* review_stack
.subckt review_stack VGND VPWR
.ends
