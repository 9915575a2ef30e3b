#!/usr/bin/env tclsh
# Remove everything the build wrote
file delete -force build
