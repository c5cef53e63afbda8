A made-up run folder whose table entries all differ, for the Liberty writer and read-back tests. No value here is a measurement.
