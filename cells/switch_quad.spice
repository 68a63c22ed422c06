* switch_quad: switching quad of npn13G2, four instances of Nx = 2 in each switch

.subckt switch_quad E B1 B2 B3 B4 C1 C2 C3 C4 VSS VDD
* switch 1, LOIP base
XQ1A C1 B1 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ1B C1 B1 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ1C C1 B1 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ1D C1 B1 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
* switch 2, LOQP base
XQ2A C2 B2 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ2B C2 B2 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ2C C2 B2 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ2D C2 B2 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
* switch 3, LOIN base
XQ3A C3 B3 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ3B C3 B3 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ3C C3 B3 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ3D C3 B3 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
* switch 4, LOQN base
XQ4A C4 B4 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ4B C4 B4 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ4C C4 B4 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ4D C4 B4 E VSS npn13G2 Nx=2 le=0.9u we=0.07u
.ends switch_quad
