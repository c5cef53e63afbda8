A made-up run folder of sg13g2_dfrbp_1 whose table entries all differ, for the Liberty writer's reset, clear, preset and Q_N parts and their read-back. No value here is a measurement. It was written under the largest-knee rule, which its manifest names.
