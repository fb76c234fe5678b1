Grovix inject: 2.5 mA out of and into off pad 1 while channel 0 passes 1.0 V
.include bench/channel.inc
.include bench/inject.inc
.end
