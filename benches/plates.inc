* PLATE DRIVERS
* Every plate has its kit driver, held at 0 by its NMOS through pl. The deck drives
* b4g (one unit) and brefg (C_sR), the plates that step.
xd9 pl pl b9 vref vdd 0 plate_drv wn=2u wp=4u
xd8 pl pl b8 vref vdd 0 plate_drv wn=1u wp=2u
xd7 pl pl b7 vref vdd 0 plate_drv wn=0.5u wp=1u
xd6 pl pl b6 vref vdd 0 plate_drv wn=0.3u wp=0.5u
xd5 pl pl b5 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd4 b4g b4g b4 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd3 pl pl b3 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd2 pl pl b2 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd1 pl pl b1 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd0 pl pl b0 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xdr brefg brefg bref vref vdd 0 plate_drv wn=0.15u wp=0.3u
