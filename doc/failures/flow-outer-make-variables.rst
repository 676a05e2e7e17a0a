Flow stopped by the variables of an outer make
==============================================

A sign-off run started from ``make wires2x`` with its two commands set on make's command line (a
command that also copied the run's folder aside, so it held semicolons) lost the flow bench. The
stock flow stopped in its first step, ``1_1_yosys_canonicalize``, with error 127 and the shell
message ``rm -rf ...: No such file or directory``, and the three flow rows gave no value. Every other
bench of that run ran normally.

Cause
-----

GNU make passes the variables set on its command line to every make below it in ``MAKEFLAGS``, and
the flow bench's ``make`` of the stock flow inherits that through ``signoff`` and the bench script.
The stock flow writes each variable it sees into a shell script of exports, so a value with a
semicolon ran its pieces as commands, with a leading space in the command name.

Fix
---

``flow/run.sh`` unsets ``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL`` before it starts the stock flow.
The release run was started again with ``signoff run`` called directly, on a clone of the same
commit.
``make wires2x`` with such a command has not been run again since the fix.
