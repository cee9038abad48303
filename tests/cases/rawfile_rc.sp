RC transient for the raw file reader tests, run by tests/test_rawfile.py to write rawfile_rc.raw and rawfile_rc_ascii.raw
vsource source 0 pulse(0 1.2 0 10n 10n 240n 500n)
vmeas source fp dc 0
rload fp out 10k
cload out 0 1p

.control
set num_threads=1
tran 20n 1u
write rawfile_rc.raw time v(fp) v(out) i(vmeas)
set filetype=ascii
write rawfile_rc_ascii.raw time v(fp) v(out) i(vmeas)
.endc

.end
