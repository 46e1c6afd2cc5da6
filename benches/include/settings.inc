* LEVEL, QUIET and TRIM4..TRIM0 through kit buffers on the drivers' supply
* The deck's level (0 or 1), quiet (0 or 1) and trim (code 0 to 31) set them; alterparam
* and reset change them inside a run. LEVEL may change once, to level_to at level_at,
* and QUIET once, to quiet_to at quiet_at.
.param level=0 trim=16 level_to={level} level_at=1
.param quiet=0 quiet_to={quiet} quiet_at=1
VLEVELS levels 0 PWL(0 {vdd*level} {level_at} {vdd*level} {level_at + 2n} {vdd*level_to})
XLEVELD levels 0 0 vdrv vdrv level sky130_fd_sc_hd__buf_2
VQUIETS quiets 0 PWL(0 {vdd*quiet} {quiet_at} {vdd*quiet} {quiet_at + 2n} {vdd*quiet_to})
XQUIETD quiets 0 0 vdrv vdrv quiet sky130_fd_sc_hd__buf_2
VTRIM0S trim0s 0 {vdd*(floor(trim) - 2*floor(trim/2))}
XTRIM0D trim0s 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2
VTRIM1S trim1s 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
XTRIM1D trim1s 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
VTRIM2S trim2s 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
XTRIM2D trim2s 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_2
VTRIM3S trim3s 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
XTRIM3D trim3s 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_2
VTRIM4S trim4s 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
XTRIM4D trim4s 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_2

* cycle length: P3 lasts four periods at level 1, so the cycle is eight periods
.param cycle={level > 0.5 ? 80u : 60u}
VCYCLE cycle 0 {cycle}
RCYCLE cycle 0 1meg
