A made-up run folder whose table entries all differ, for the Liberty writer and read-back tests. No value here is a measurement.
It was written under the largest-knee rule, which its manifest names.
