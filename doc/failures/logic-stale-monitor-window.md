# Band search read a stale monitor window

After the DCO was disabled in lock and enabled again, the band search ended at band 32 and the calibration failed. The disable came during a 1024-cycle check window, which ran on in the monitor. After the restart the search took its count as the result of its first 64-cycle window.

The monitor now drops a sequencer window, with no result, as soon as the sequencer no longer asks for one. The disable and re-enable case of the loop bench locks again at band 42.
