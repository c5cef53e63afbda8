kit = "sky130hd"
corner = "ttÿş"
