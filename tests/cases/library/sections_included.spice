* includes a two-section library whole, which ngspice refuses
.include models.lib
