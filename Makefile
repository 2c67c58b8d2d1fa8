# lucidring

.PHONY: all test sample clean

all:
	tclsh bin/lucidring run

test:
	tclsh tests/all.tcl

sample:
	tclsh bin/lucidring sample

clean:
	rm -rf build tests/work
