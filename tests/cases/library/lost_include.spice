* A corner whose card file is not in the library
.include tt/absent.spice
