overstress parser case, two levels of hierarchy
xdut supply 0 drive top
.end
