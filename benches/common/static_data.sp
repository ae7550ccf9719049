* ==============================================================================
* static_data.sp               data pins held at code_a and code_b
* ==============================================================================

.subckt stim_static DA5 DA4 DA3 DA2 DA1 DA0 DB5 DB4 DB3 DB2 DB1 DB0 DVDD VSS
vda5   sa5    VSS    {dvdd*(floor(code_a/32)-2*floor(code_a/64))}
vda4   sa4    VSS    {dvdd*(floor(code_a/16)-2*floor(code_a/32))}
vda3   sa3    VSS    {dvdd*(floor(code_a/8)-2*floor(code_a/16))}
vda2   sa2    VSS    {dvdd*(floor(code_a/4)-2*floor(code_a/8))}
vda1   sa1    VSS    {dvdd*(floor(code_a/2)-2*floor(code_a/4))}
vda0   sa0    VSS    {dvdd*(floor(code_a/1)-2*floor(code_a/2))}
vdb5   sb5    VSS    {dvdd*(floor(code_b/32)-2*floor(code_b/64))}
vdb4   sb4    VSS    {dvdd*(floor(code_b/16)-2*floor(code_b/32))}
vdb3   sb3    VSS    {dvdd*(floor(code_b/8)-2*floor(code_b/16))}
vdb2   sb2    VSS    {dvdd*(floor(code_b/4)-2*floor(code_b/8))}
vdb1   sb1    VSS    {dvdd*(floor(code_b/2)-2*floor(code_b/4))}
vdb0   sb0    VSS    {dvdd*(floor(code_b/1)-2*floor(code_b/2))}
xda5   sa5    DA5    DVDD   VSS    bench_driver
xda4   sa4    DA4    DVDD   VSS    bench_driver
xda3   sa3    DA3    DVDD   VSS    bench_driver
xda2   sa2    DA2    DVDD   VSS    bench_driver
xda1   sa1    DA1    DVDD   VSS    bench_driver
xda0   sa0    DA0    DVDD   VSS    bench_driver
xdb5   sb5    DB5    DVDD   VSS    bench_driver
xdb4   sb4    DB4    DVDD   VSS    bench_driver
xdb3   sb3    DB3    DVDD   VSS    bench_driver
xdb2   sb2    DB2    DVDD   VSS    bench_driver
xdb1   sb1    DB1    DVDD   VSS    bench_driver
xdb0   sb0    DB0    DVDD   VSS    bench_driver
.ends stim_static
