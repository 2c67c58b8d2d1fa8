# lucidring

.PHONY: all test sample clean

all:
	tclsh bin/lucidring run
	signoff run signoff/lucidring_hd_full.toml
	signoff run signoff/lucidring_hdll_full.toml
	tclsh bin/lucidring histograms

test:
	tclsh tests/all.tcl

sample:
	tclsh bin/lucidring sample

clean:
	rm -rf build tests/work
