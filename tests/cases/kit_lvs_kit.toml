# kit of the kit_lvs test configurations
kit = "ihp-sg13g2"
