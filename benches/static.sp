apasync static transfer
* ==============================================================================
* static.sp                    static transfer of both sub-DACs
* ==============================================================================

.include common/stimulus.sp
.include common/analog_path.sp
.include common/static_sweep.sp
.end
