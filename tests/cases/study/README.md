Made-up inputs of the study report tests (tests/test_study.py): a configuration with one included limits file,
and spec/values.csv and cpu.txt files in the form that `signoff sim` and /usr/bin/time leave.
