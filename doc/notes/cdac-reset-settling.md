# CDAC reset was slow through the PMOS drivers

After the h4 reset every vref half charges from vin to vref through its PMOS driver and the shared header. With a 2 um driver on capacitor 7 and an 8 um header, the top plate still moved by 0.44 mV across the first evaluation half (h5) in the frame with vin = 0, while the NMOS direction (vin = 1.5 V) moved by only 0.07 mV (bench cdac, schematic, tt).

We widened the PMOS drivers of capacitors 7, 6 and 5 to 4, 2 and 1 um and the header to 16 um. The worst movement across an evaluation half is now about 0.02 mV at tt. The SAR steps themselves settle far faster, because only one half switches at a time.
