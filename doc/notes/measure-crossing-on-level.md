# Crossings on a sample that sits exactly on the level

## What happened

The first `crossings` treated a sample exactly at the threshold differently for rising and falling edges. A waveform that touched the level could give a rise with no fall, so a cycle had no falling edge and its duty could not be taken.

## Cause

The rising test used a strict comparison on one side and the falling test on the other.

## Fix

A sample on the level now counts as high for both edges, so rises and falls always alternate. A test case covers it.
