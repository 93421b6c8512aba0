# Adiabatic line driver
