* writes the s-parameters of the last sp analysis as 3-port touchstone to the file named by ts_file
.control
echo "! 3-port s-parameters, ports ant tx rx, 50 ohm" > $ts_file
echo "# Hz S RI R 50" >> $ts_file
let ts_index = 0
while ts_index < length(frequency)
  let ts_f = real(frequency[ts_index])
  let r11 = real(S_1_1[ts_index])
  let i11 = imag(S_1_1[ts_index])
  let r12 = real(S_1_2[ts_index])
  let i12 = imag(S_1_2[ts_index])
  let r13 = real(S_1_3[ts_index])
  let i13 = imag(S_1_3[ts_index])
  let r21 = real(S_2_1[ts_index])
  let i21 = imag(S_2_1[ts_index])
  let r22 = real(S_2_2[ts_index])
  let i22 = imag(S_2_2[ts_index])
  let r23 = real(S_2_3[ts_index])
  let i23 = imag(S_2_3[ts_index])
  let r31 = real(S_3_1[ts_index])
  let i31 = imag(S_3_1[ts_index])
  let r32 = real(S_3_2[ts_index])
  let i32 = imag(S_3_2[ts_index])
  let r33 = real(S_3_3[ts_index])
  let i33 = imag(S_3_3[ts_index])
  echo "$&ts_f $&r11 $&i11 $&r12 $&i12 $&r13 $&i13" >> $ts_file
  echo "  $&r21 $&i21 $&r22 $&i22 $&r23 $&i23" >> $ts_file
  echo "  $&r31 $&i31 $&r32 $&i32 $&r33 $&i33" >> $ts_file
  let ts_index = ts_index + 1
end
.endc
