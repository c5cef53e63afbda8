* A corner chosen by a condition
.param fast=0
.if (fast == 1)
.include ff/corner.spice
.else
.include tt/corner.spice
.endif
