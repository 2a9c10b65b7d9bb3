* models at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
